Renlo ground current

.include "../spice/renlo.spice"

* Supply and reference
vsup sup 0 dc {vdd}
rsup sup vin 0.5 $ supply source impedance
vrefsrc refsrc 0 dc 0.6
rref refsrc vref 20k $ reference source impedance

* Regulator
xdut vin 0 vref vout vout renlo

* Load
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=165 m=165 $ 165 x (30.15 um)^2 x 2 fF/um2 = 300 pF
isink vout 0 dc 50u

.control
save i(vsup)
save @m.xdut.xbias.xmnb.msky130_fd_pr__nfet_g5v0d10v5[id]

* Sweep the load
dc isink 50u 10m 50u

* Check the bias current at every load
* MNB carries the bias reference, 1 uA at typical, and half of it is the floor.
let ibias = vecmin(@m.xdut.xbias.xmnb.msky130_fd_pr__nfet_g5v0d10v5[id])
if ibias ge 0.5u
  echo "Lowest bias current $&ibias A"
else
  echo "Error: bias current $&ibias A is below half nominal"
  quit 1
end

* Split the supply current
let load_current = "i-sweep"
let supply_current = -i(vsup)
let ground_current = supply_current - load_current

* Print figures
* Every load named below is a point of the sweep, so no figure is interpolated.
let step = load_current[1] - load_current[0]
let point_1m = floor((1m - load_current[0])/step + 0.5)
let last = length(load_current) - 1
let ground_50u_ua = ground_current[0]*1e6
let ground_1m_ua = ground_current[point_1m]*1e6
let ground_10m_ua = ground_current[last]*1e6
let load_share_10m_pct = 100*load_current[last]/supply_current[last]
print ground_50u_ua ground_1m_ua ground_10m_ua load_share_10m_pct

* Write the curve
settype current ground_current
setscale load_current
write ground.raw ground_current
.endc

.end
