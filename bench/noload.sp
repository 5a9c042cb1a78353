Renlo no-load hold

* The run starts from the 1 mA operating point, releases the load to nothing in 1 us and holds for
* 100 us. Every node has a DC path, so the start is the state after a long hold at 1 mA.

.include "../spice/renlo.spice"

.param trel=5u thold=100u
.csparam trel={trel}
.csparam tstop={trel + 1u + thold}

* Supply and reference
vsup sup 0 dc {vdd}
rsup sup vin 0.5 $ supply source impedance
vrefsrc refsrc 0 dc 0.6
rref refsrc vref 20k $ reference source impedance

* Regulator
xdut vin 0 vref vout vout renlo

* Load
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=165 m=165 $ 165 x (30.15 um)^2 x 2 fF/um2 = 300 pF
isink vout 0 pwl(0 1m {trel} 1m {trel + 1u} 0)

.control
save v(vout) i(vsup)

* Release the load and hold
tran 5n $&tstop 0 20n

* Judge the last 20 us of the hold
let tail = time ge (tstop - 20u)
let ripple_mv = (vecmax(v(vout) - 10*(1 - tail)) - vecmin(v(vout) + 10*(1 - tail)))*1e3

* Average the supply current over the same window
let isup = -i(vsup)
let charge = integ(isup)
let first = vecmax(vector(length(time))*(time lt (tstop - 20u)))
let last = length(time) - 1
let noload_ua = (charge[last] - charge[first])/(time[last] - time[first])*1e6
print ripple_mv noload_ua
.endc

.end
