Renlo output noise

.include "../spice/renlo.spice"

.param iload=1m

* Supply and reference
vsup sup 0 dc {vdd} ac 1
rsup sup vin 0.5 $ supply source impedance
vrefsrc refsrc 0 dc 0.6
rref refsrc vref 20k $ reference source impedance

* Regulator
xdut vin 0 vref vout vout renlo

* Load
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=165 m=165 $ 165 x (30.15 um)^2 x 2 fF/um2 = 300 pF
isink vout 0 dc {iload}

* Poly resistor check
* A lone res_high_po of the divider's width, fed 1 uA, must show its thermal
* noise, since a silent resistor model would make the figure read low.
icheck 0 rcheck dc 1u ac 1
xrcheck rcheck 0 0 sky130_fd_pr__res_high_po w=1.41 l=50

.control
save v(rcheck)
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
let rpoly = v(rcheck)/1u
set opplot = $curplot

* Check that poly resistors make noise
save onoise_spectrum onoise_total
noise v(rcheck) icheck dec 10 10 100k
let rpoly = {$opplot}.rpoly
let ratio = onoise_total/sqrt(4*boltz*300*rpoly*(100k - 10))
if (ratio gt 0.5) and (ratio lt 2)
  echo "Poly resistor noise is $&ratio of 4kTR at 300 K"
else
  echo "Error: poly resistor noise is $&ratio of 4kTR at 300 K"
  quit 1
end

* Integrate the output noise
noise v(vout) vsup dec 20 10 100k
let vn_uvrms = onoise_total*1e6
set noiseplot = $curplot

* Check the noise density
* The kit can give a fully-on nfet_g5v0d10v5 negative thermal noise, which
* shows as a nan or a density at or below zero.
setplot previous
let floor = vecmin(onoise_spectrum)
if floor gt 0
  echo "Lowest output noise density $&floor V/rtHz"
else
  echo "Error: output noise density reaches $&floor V/rtHz"
  quit 1
end

* Print figures
setplot $noiseplot
print vn_uvrms

* Write the output noise density for the datasheet
setplot previous
write noise.raw onoise_spectrum
.endc

.end
