Renlo start-up

.include "../spice/renlo.spice"

.param tramp=10u iload=1m

* Reference timings
* The early reference starts its 1 us edge as the supply passes 1.2 V. The late
* one starts 20 us after the ramp ends, so the loop starts from its rails.
.param tearly={tramp*1.2/vdd} tlate={tramp+20u}
.csparam tearly={tearly}
.csparam tlate={tlate}
.csparam tramp={tramp}
.csparam tstop={tramp+100u}

* Supply ramp
vsup sup 0 pwl(0 0 {tramp} {vdd})
rsup sup vin 0.5 $ supply source impedance
rsuplate sup vinlate 0.5

* References
vrefearly refearly 0 pwl(0 0 {tearly} 0 {tearly+1u} 0.6)
rrefearly refearly vref 20k $ reference source impedance
vreflate reflate 0 pwl(0 0 {tlate} 0 {tlate+1u} 0.6)
rreflate reflate vreflate 20k

* Regulators
xdut vin 0 vref vout vout renlo
xlate vinlate 0 vreflate voutlate voutlate renlo

* Loads
* The sinks have 0.1 V of compliance, so that they cannot pull a dead output
* below ground before the regulator starts.
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=165 m=165 $ 165 x (30.15 um)^2 x 2 fF/um2 = 300 pF
xcloadlate voutlate 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=165 m=165
bsink vout 0 i={iload}*tanh(max(v(vout),0)/0.1)
bsinklate voutlate 0 i={iload}*tanh(max(v(voutlate),0)/0.1)

.control
save v(vout) v(voutlate) v(vin) v(vref)
save @m.xdut.xbias.xmnb.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xlate.xbias.xmnb.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xlate.xbias.xmsu.msky130_fd_pr__nfet_g5v0d10v5[id]

* Run both timings
echo "Supply ramp ends at $&tramp s, references arrive at $&tearly s and $&tlate s"
tran 10n $&tstop 0 0.2u

* Take final values
let last = length(time) - 1
let vfinalearly = v(vout)[last]
let vfinallate = v(voutlate)[last]

* Find the last exit from the 1 % band
* Each start-up is timed from the later of ramp end and reference edge.
let outearly = abs(v(vout) - vfinalearly) gt 0.01*vfinalearly
let outlate = abs(v(voutlate) - vfinallate) gt 0.01*vfinallate
let eventearly = (tramp + tearly + abs(tramp - tearly))/2
let tonearly = vecmax(time*outearly) - eventearly
let tonlate = vecmax(time*outlate) - tlate
let tonearly = (tonearly + abs(tonearly))/2
let tonlate = (tonlate + abs(tonlate))/2

* Measure the overshoot over the whole run
let peakearly = vecmax(v(vout)) - vfinalearly
let peaklate = vecmax(v(voutlate)) - vfinallate
let peakearly = (peakearly + abs(peakearly))/2
let peaklate = (peaklate + abs(peaklate))/2

* Read the bias and start-up currents at the end
* MNB carries the bias reference and MSU is the start-up device.
* A start-up device of another model makes these lines fail with an error,
* which voids the run.
let ibiasearly = @m.xdut.xbias.xmnb.msky130_fd_pr__nfet_g5v0d10v5[id][last]
let ibiaslate = @m.xlate.xbias.xmnb.msky130_fd_pr__nfet_g5v0d10v5[id][last]
let istartearly = abs(@m.xdut.xbias.xmsu.msky130_fd_pr__nfet_g5v0d10v5[id][last])
let istartlate = abs(@m.xlate.xbias.xmsu.msky130_fd_pr__nfet_g5v0d10v5[id][last])

* Keep the worse timing for each figure
if abs(vfinalearly - 1.8) gt abs(vfinallate - 1.8)
  let vworst = vfinalearly
else
  let vworst = vfinallate
end
let ton = (tonearly + tonlate + abs(tonearly - tonlate))/2
let peak = (peakearly + peaklate + abs(peakearly - peaklate))/2
let ibias = (ibiasearly + ibiaslate - abs(ibiasearly - ibiaslate))/2
let istart = (istartearly + istartlate + abs(istartearly - istartlate))/2

* Write the early timing's waveforms for the datasheet
* This comes first because the figure vout below replaces the node vector v(vout).
write startup.raw v(vin) v(vout) v(vref)

* Print figures
let vout = vworst
let ton_us = ton*1e6
let peak_mv = peak*1e3
let ibias_ua = ibias*1e6
let istart_ua = istart*1e6
print vout ton_us peak_mv ibias_ua istart_ua
.endc

.end
