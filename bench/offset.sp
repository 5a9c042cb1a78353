Renlo input offset

.include "../spice/renlo.spice"

.param iload=1m

* Supply and reference
vsup sup 0 dc {vdd}
rsup sup vin 0.5 $ supply source impedance
vrefsrc refsrc 0 dc 0.6
rref refsrc vref 20k $ reference source impedance

* Regulator
xdut vin 0 vref vout vout renlo

* Load
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=165 m=165 $ 165 x (30.15 um)^2 x 2 fF/um2 = 300 pF
isink vout 0 dc {iload}

.control
save v(vref) v(xdut.fb)
save @m.xdut.xbias.xmnb.msky130_fd_pr__nfet_g5v0d10v5[id]
op

* Check the bias current
* MNB carries the bias reference, 1 uA at typical, and half of it is the floor.
let ibias = @m.xdut.xbias.xmnb.msky130_fd_pr__nfet_g5v0d10v5[id]
if ibias ge 0.5u
  echo "Bias current $&ibias A"
else
  echo "Error: bias current $&ibias A is below half nominal"
  quit 1
end

* Print figures
* The reference is taken at the VREF pin, after its 20 kohm source resistance.
let vos_mv = (v(xdut.fb) - v(vref))*1e3
print vos_mv
.endc

.end
