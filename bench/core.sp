Renlo core, open loop

.param iload=1m
.csparam iload={iload}

* Supply, reference and bias
* NB is the gate of a 2/4 NMOS diode at the bias block's typical 1 uA.
vsup sup 0 dc {vdd}
rsup sup vin 0.5 $ supply source impedance
vrefsrc refsrc 0 dc 0.6
rref refsrc ref 20k $ reference source impedance
ibias vin nb dc 1u
xnb nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Core with its loop open at FB
* FB is driven directly and VSNS held at the output level, so stage 1 and
* stage 2 set VG alone. VG drives a copy of the pass device (1000/0.5 in
* 100 fingers) into a held 1.8 V output.
xcore vin 0 ref fb vsns vg nb bl v1 cq renlo_core
vfb fb 0 dc 0.6
vsns vsns 0 dc 1.8
xpass vout vg vin vin sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1000 nf=100 ad=145 as=147.9 pd=1029 ps=1049.6
vout vout 0 dc 1.8

.control
set num_threads=1
save v(vg) i(vout)

* Sweep FB across the point where the pass device carries the load current
dc vfb 0.57 0.63 0.05m
let ipass = abs(i(vout))
let ipassmin = vecmin(ipass)
let ipassmax = vecmax(ipass)
if (ipassmin gt iload) or (ipassmax lt iload)
  echo "Error: the pass current spans $&ipassmin A to $&ipassmax A and never reaches $&iload A"
  quit 1
end

* Take the offset and the gain from FB to VG there
meas dc fbcross when ipass=iload
let slope = deriv(v(vg))
meas dc gain find slope when ipass=iload
let vos_mv = (fbcross - 0.6)*1e3
let gain_db = db(abs(gain))
print vos_mv gain_db
.endc

.end
