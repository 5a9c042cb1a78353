Renlo load regulation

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
save v(vout)
save @m.xdut.xbias.xmnb.msky130_fd_pr__nfet_g5v0d10v5[id]

* Sweep the load
dc isink 50u 10m 248.75u

* Check the bias current at every load
* MNB carries the bias reference, 1 uA at typical, and half of it is the floor.
let ibias = vecmin(@m.xdut.xbias.xmnb.msky130_fd_pr__nfet_g5v0d10v5[id])
if ibias ge 0.5u
  echo "Lowest bias current $&ibias A"
else
  echo "Error: bias current $&ibias A is below half nominal"
  quit 1
end

* Print figures
let vout_min = vecmin(v(vout))
let vout_max = vecmax(v(vout))
print vout_min vout_max
.endc

.end
