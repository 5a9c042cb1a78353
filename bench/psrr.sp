Renlo supply rejection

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

.control
save v(vin) v(vout)
save @m.xdut.xbias.xmnb.msky130_fd_pr__nfet_g5v0d10v5[id]

* Check the bias current
* MNB carries the bias reference, 1 uA at typical, and half of it is the floor.
op
let ibias = @m.xdut.xbias.xmnb.msky130_fd_pr__nfet_g5v0d10v5[id]
if ibias ge 0.5u
  echo "Bias current $&ibias A"
else
  echo "Error: bias current $&ibias A is below half nominal"
  quit 1
end

* Take the ripple at 10 kHz and 1 MHz
ac dec 1 10k 1meg
let rejection = -db(v(vout)/v(vin))

* Print figures
let psrr_10k_db = rejection[0]
let psrr_1meg_db = rejection[2]
print psrr_10k_db psrr_1meg_db

* Sweep the rejection curve for the datasheet
ac dec 20 10 100meg
let psrr_db = -db(v(vout)/v(vin))
write psrr.raw psrr_db
.endc

.end
