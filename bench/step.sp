Renlo load step

.include "../spice/renlo.spice"

* Edge times
.param trise=5u tfall=47u tstop=89u
.csparam trise={trise}
.csparam tfall={tfall}
.csparam tstop={tstop}

* Supply and reference
vsup sup 0 dc {vdd}
rsup sup vin 0.5 $ supply source impedance
vrefsrc refsrc 0 dc 0.6
rref refsrc vref 20k $ reference source impedance

* Regulator
xdut vin 0 vref vout vout renlo

* Load
* The sink steps 50 uA to 10 mA and back with 2 us edges, holding 40 us each way.
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=165 m=165 $ 165 x (30.15 um)^2 x 2 fF/um2 = 300 pF
isink vout 0 pwl(0 50u {trise} 50u {trise+2u} 10m {tfall} 10m {tfall+2u} 50u)

.control
save v(vout) @isink[current]

* Run the step from the 50 uA operating point
tran 5n $&tstop 0 20n

* Take the settled level at the end of each window
let index = vector(length(time))
let last = length(time) - 1
let high = (time ge trise)*(time lt tfall)
let low = time ge tfall
let vhigh = v(vout)[vecmax(index*(time lt tfall))]
let vlow = v(vout)[last]

* Find the largest deviation either way in each window
* The output can rebound past its level after an edge, so each window is
* searched for deviations of both signs.
let belowhigh = vhigh - vecmin(v(vout) + 10*(1 - high))
let belowlow = vlow - vecmin(v(vout) + 10*(1 - low))
let abovehigh = vecmax(v(vout) - 10*(1 - high)) - vhigh
let abovelow = vecmax(v(vout) - 10*(1 - low)) - vlow
let dip = (belowhigh + belowlow + abs(belowhigh - belowlow))/2
let peak = (abovehigh + abovelow + abs(abovehigh - abovelow))/2
let dip = (dip + abs(dip))/2
let peak = (peak + abs(peak))/2

* Find the last exit from each 1 % band
let outhigh = high*(abs(v(vout) - vhigh) gt 0.01*vhigh)
let outlow = low*(abs(v(vout) - vlow) gt 0.01*vlow)
let recoverup = vecmax(time*outhigh) - trise
let recoverdown = vecmax(time*outlow) - tfall
let recoverup = (recoverup + abs(recoverup))/2
let recoverdown = (recoverdown + abs(recoverdown))/2

* Print figures
let dip_mv = dip*1e3
let peak_mv = peak*1e3
let recover_up_us = recoverup*1e6
let recover_down_us = recoverdown*1e6
print dip_mv peak_mv recover_up_us recover_down_us

* Write the waveform for the datasheet
write step.raw v(vout) @isink[current]
.endc

.end
