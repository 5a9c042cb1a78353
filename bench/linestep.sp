Renlo line step

* The run starts from the 2.3 V operating point. Every node of the regulator has a DC path, so that
* point is also the state after a long hold at 2.3 V.

.include "../spice/renlo.spice"

.param iload=1m tedge=5u thold=80u
.param trise=10u
.param tfall={trise + tedge + thold}
.param tstop={tfall + tedge + thold}
.csparam trise={trise}
.csparam tfall={tfall}
.csparam tstop={tstop}

* Supply and reference
* The supply steps 2.3 V to 3.6 V and back, whatever the corner's.
vsup sup 0 pwl(0 2.3 {trise} 2.3 {trise + tedge} 3.6 {tfall} 3.6 {tfall + tedge} 2.3)
rsup sup vin 0.5 $ supply source impedance
vrefsrc refsrc 0 dc 0.6
rref refsrc vref 20k $ reference source impedance

* Regulator
xdut vin 0 vref vout vout renlo

* Load
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=165 m=165 $ 165 x (30.15 um)^2 x 2 fF/um2 = 300 pF
isink vout 0 dc {iload}

.control
save @m.xdut.xbias.xmnb.msky130_fd_pr__nfet_g5v0d10v5[id]

* Check the bias current
* MNB carries the bias reference, 1 uA at typical, and half of it is the floor.
op
let ibias = @m.xdut.xbias.xmnb.msky130_fd_pr__nfet_g5v0d10v5[id]
if ibias ge 0.5u
  echo "Bias current $&ibias A"
else
  echo "Error: bias current $&ibias A is below half nominal"
  quit 1
end

* Keep only the nodes of linestep.raw
delete all
save v(vin) v(vout) v(xdut.cq) v(xdut.v1)

* Run both supply edges from the 2.3 V operating point
tran 5n $&tstop 0 20n
write linestep.raw v(vin) v(vout)

* Take the settled level at the end of each window
let index = vector(length(time))
let last = length(time) - 1
let high = (time ge trise)*(time lt tfall)
let low = time ge tfall
let vhigh = v(vout)[vecmax(index*(time lt tfall))]
let vlow = v(vout)[last]

* Find the largest deviation either way in each window
let up_peak = vecmax(v(vout) - 10*(1 - high)) - vhigh
let up_dip = vhigh - vecmin(v(vout) + 10*(1 - high))
let down_peak = vecmax(v(vout) - 10*(1 - low)) - vlow
let down_dip = vlow - vecmin(v(vout) + 10*(1 - low))
let up_peak = (up_peak + abs(up_peak))/2
let up_dip = (up_dip + abs(up_dip))/2
let down_peak = (down_peak + abs(down_peak))/2
let down_dip = (down_dip + abs(down_dip))/2
let up_dev = (up_peak + up_dip + abs(up_peak - up_dip))/2
let down_dev = (down_peak + down_dip + abs(down_peak - down_dip))/2
let dev = (up_dev + down_dev + abs(up_dev - down_dev))/2

* Take the output's extremes and Cq's largest rise above V1
let vout_max = vecmax(v(vout))
let vout_min = vecmin(v(vout))
let cq_forward_mv = vecmax(v(xdut.cq) - v(xdut.v1))*1e3

* Print figures
let up_peak_mv = up_peak*1e3
let up_dip_mv = up_dip*1e3
let down_peak_mv = down_peak*1e3
let down_dip_mv = down_dip*1e3
let dev_mv = dev*1e3
print up_peak_mv up_dip_mv down_peak_mv down_dip_mv dev_mv vout_max vout_min cq_forward_mv
.endc

.end
