Renlo low supply

.include "../spice/renlo.spice"

* Supply and reference
* The supply is set here, 3.3 V then 2.3 V, whatever the corner's.
vsup sup 0 dc 3.3
rsup sup vin 0.5 $ supply source impedance
vrefsrc refsrc 0 dc 0.6
rref refsrc vref 20k $ reference source impedance

* Regulator
xdut vin 0 vref vout vout renlo

* Load
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=165 m=165 $ 165 x (30.15 um)^2 x 2 fF/um2 = 300 pF
isink vout 0 dc 10m

.control
save v(vout)
save @m.xdut.xbias.xmnb.msky130_fd_pr__nfet_g5v0d10v5[id]

* Solve at 3.3 V
* MNB carries the bias reference, 1 uA at typical, and half of it is the floor.
op
let ibias = @m.xdut.xbias.xmnb.msky130_fd_pr__nfet_g5v0d10v5[id]
if ibias ge 0.5u
  echo "Bias current at 3.3 V $&ibias A"
else
  echo "Error: bias current $&ibias A at 3.3 V is below half nominal"
  quit 1
end
let vnominal = v(vout)
set nominalplot = $curplot

* Solve at 2.3 V
alter vsup dc=2.3
op
let ibias = @m.xdut.xbias.xmnb.msky130_fd_pr__nfet_g5v0d10v5[id]
if ibias ge 0.5u
  echo "Bias current at 2.3 V $&ibias A"
else
  echo "Error: bias current $&ibias A at 2.3 V is below half nominal"
  quit 1
end
let vlow = v(vout)

* Print figures
let vnominal = {$nominalplot}.vnominal
let droop_pct = 100*abs(vlow - vnominal)/vnominal
print droop_pct
.endc

.end
