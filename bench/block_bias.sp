* Renlo bias start-up

* Integrate with Gear. Trapezoidal ringing leaves about 0.3 uA of false
* supply current at ss_cold long after the nodes settle.
.option noinit method=gear
.param tramp=10u
.csparam vdd={vdd}
.csparam tramp={tramp}

* Ramp the supply and meter the block's own current
vin vin 0 pwl(0 0 {tramp} {vdd})
vsupply vin vinbias 0
xbias vinbias 0 nb pc renlo_bias

* Probe NB with the reference device, drain at 1 V
vprobe probe 0 1
xprobe probe nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Load NB like the next stage, with a 2x unit sink and the 2.5 uA of a
* stage 1 half; PC stays inside the block
xsink vin nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload vin nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
save v(vin) i(vsupply)
+ @m.xbias.xmb1.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xbias.xmsu.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xbias.xmsuc.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xprobe.msky130_fd_pr__nfet_g5v0d10v5[id]

* Ramp VIN and let the bias settle for 60 us
let tstop = tramp + 60u
let tramp_us = tramp * 1e6
echo "Ramping VIN from 0 V to $&vdd V over $&tramp_us us"
tran 20n $&tstop

* Read the figures at the end
let ibias = @m.xbias.xmb1.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
let istart = @m.xbias.xmsu.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
let istartc = @m.xbias.xmsuc.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
let inb = @m.xprobe.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
let iq = i(vsupply) * 1e6
meas tran ibias_ua find ibias at=$&tstop
meas tran istart_ua find istart at=$&tstop
meas tran istartc_ua find istartc at=$&tstop
meas tran inb_ua find inb at=$&tstop
meas tran iq_ua find iq at=$&tstop
meas tran inb_peak_ua max inb

* Flag the zero-current state, else time the start-up
* The time runs from VIN passing 2.0 V to the last rise of the NB unit
* current through 90 % of its end value, and is negative when the bias
* is up before then.
if inb_ua < 0.5
  echo "Error: NB unit current $&inb_ua uA is under half its nominal 1 uA"
  quit 1
else
  let inb_90 = 0.9 * inb_ua
  meas tran t_vin2_s when v(vin)=2.0 cross=1
  meas tran t90_s when inb=inb_90 rise=last
  let ton_us = (t90_s - t_vin2_s) * 1e6
  let overshoot_pct = (inb_peak_ua / inb_ua - 1) * 100
  echo "ton_us = $&ton_us"
  echo "overshoot_pct = $&overshoot_pct"
end
.endc
.end
