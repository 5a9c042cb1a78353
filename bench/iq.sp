Renlo quiescent current

.include "../spice/renlo.spice"

.param iload=50u
.param tramp=10u tearly={tramp*1.2/vdd}
.csparam iload={iload}

* Supply ramp and reference
vsup sup 0 pwl(0 0 {tramp} {vdd})
rsup sup vin 0.5 $ supply source impedance
vrefsrc refsrc 0 pwl(0 0 {tearly} 0 {tearly+1u} 0.6)
rref refsrc vref 20k $ reference source impedance

* Regulator
xdut vin 0 vref vout vout renlo

* Load
* The sink has 0.1 V of compliance, so that it cannot pull a dead output below
* ground before the regulator starts.
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=165 m=165 $ 165 x (30.15 um)^2 x 2 fF/um2 = 300 pF
bsink vout 0 i={iload}*tanh(max(v(vout),0)/0.1)

.control
save i(vsup)
save @m.xdut.xbias.xmnb.msky130_fd_pr__nfet_g5v0d10v5[id]

* Start up and settle
* Idle current is taken from a settled transient, since a failed operating
* point silently becomes a transient one. The current of vsup is the current
* through the source resistance.
tran 10n 200u 0 0.2u

* Check the bias current at the end
* MNB carries the bias reference, 1 uA at typical, and half of it is the floor.
let ibias = @m.xdut.xbias.xmnb.msky130_fd_pr__nfet_g5v0d10v5[id][length(time) - 1]
if ibias ge 0.5u
  echo "Bias current $&ibias A"
else
  echo "Error: bias current $&ibias A is below half nominal"
  quit 1
end

* Average the supply current over the last 50 us
linearize i(vsup)
let window = time ge 150u
let isupply = -mean(i(vsup)*window)/mean(window)

* Print figures
let iq_ua = (isupply - iload)*1e6
print iq_ua
.endc

.end
