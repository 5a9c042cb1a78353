Renlo open sense pin

.include "../spice/renlo.spice"

.param iload=1m
.param tramp=10u tearly={tramp*1.2/vdd}

* Supply ramp and reference
* The operating point takes the DC values and the transient takes the ramps.
vsup sup 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsup sup vin 0.5 $ supply source impedance
vrefsrc refsrc 0 dc 0.6 pwl(0 0 {tearly} 0 {tearly+1u} 0.6)
rref refsrc vref 20k $ reference source impedance

* Regulator
* The net vsns_open reaches the VSNS pin alone.
xdut vin 0 vref vout vsns_open renlo

* Load
* The sink has 0.1 V of compliance, so that it cannot pull a dead output below
* ground before the regulator starts.
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=165 m=165 $ 165 x (30.15 um)^2 x 2 fF/um2 = 300 pF
bsink vout 0 i={iload}*tanh(max(v(vout),0)/0.1)

.control
save v(vout)
save @m.xdut.xbias.xmnb.msky130_fd_pr__nfet_g5v0d10v5[id]

* Solve at the full supply
* MNB carries the bias reference, 1 uA at typical, and half of it is the floor.
op
let ibias = @m.xdut.xbias.xmnb.msky130_fd_pr__nfet_g5v0d10v5[id]
if ibias ge 0.5u
  echo "Bias current $&ibias A"
else
  echo "Error: bias current $&ibias A is below half nominal"
  quit 1
end
let vsolved = v(vout)
set solvedplot = $curplot

* Start up from a dead supply
tran 10n 100u 0 0.2u
let vstarted = v(vout)[length(time) - 1]

* Print figures
* The higher of the two outputs is kept, in case the operating point found
* another state.
let vsolved = {$solvedplot}.vsolved
let vout_open = (vsolved + vstarted + abs(vsolved - vstarted))/2
print vout_open
.endc

.end
