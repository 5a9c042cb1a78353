Renlo load step

* Two regulators take the same 2 us load edges from two starts, and each figure is the worse of the
* two. One starts from its 50 uA operating point and steps up first. The other starts from its 10 mA
* operating point, where Cq sits at V1's heavy-load level as after a long hold, and is released first.

.include "../spice/renlo.spice"

* Edge times
.param trise=5u tfall=47u tstop=89u
.csparam trise={trise}
.csparam tfall={tfall}
.csparam tstop={tstop}

* Supply and reference
vsup sup 0 dc {vdd}
rsup sup vin 0.5 $ supply source impedance
rsupb sup vinb 0.5
vrefsrc refsrc 0 dc 0.6
rref refsrc vref 20k $ reference source impedance
rrefb refsrc vrefb 20k

* Regulators
xdut vin 0 vref vout vout renlo
xdutb vinb 0 vrefb voutb voutb renlo

* Loads
* The sinks move between 50 uA and 10 mA with 2 us edges and hold 40 us each way.
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=165 m=165 $ 165 x (30.15 um)^2 x 2 fF/um2 = 300 pF
xcloadb voutb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=165 m=165
isink vout 0 pwl(0 50u {trise} 50u {trise+2u} 10m {tfall} 10m {tfall+2u} 50u)
isinkb voutb 0 pwl(0 10m {trise} 10m {trise+2u} 50u {tfall} 50u {tfall+2u} 10m)

.control
save v(vout) v(voutb) @isink[current] v(xdut.cq) v(xdut.v1) v(xdutb.cq) v(xdutb.v1)

* Run both starts from their operating points
tran 5n $&tstop 0 20n

* Mark the two windows and each output's settled level in them
let index = vector(length(time))
let last = length(time) - 1
let first = (time ge trise)*(time lt tfall)
let second = time ge tfall
let end1 = vecmax(index*(time lt tfall))
let a1 = v(vout)[end1]
let a2 = v(vout)[last]
let b1 = v(voutb)[end1]
let b2 = v(voutb)[last]

* Find the largest deviation either way in each window
* The output can rebound past its level after an edge, so each window is searched both ways.
let d1 = a1 - vecmin(v(vout) + 10*(1 - first))
let d2 = a2 - vecmin(v(vout) + 10*(1 - second))
let d3 = b1 - vecmin(v(voutb) + 10*(1 - first))
let d4 = b2 - vecmin(v(voutb) + 10*(1 - second))
let p1 = vecmax(v(vout) - 10*(1 - first)) - a1
let p2 = vecmax(v(vout) - 10*(1 - second)) - a2
let p3 = vecmax(v(voutb) - 10*(1 - first)) - b1
let p4 = vecmax(v(voutb) - 10*(1 - second)) - b2
let da = (d1 + d2 + abs(d1 - d2))/2
let db = (d3 + d4 + abs(d3 - d4))/2
let dip = (da + db + abs(da - db))/2
let pa = (p1 + p2 + abs(p1 - p2))/2
let pb = (p3 + p4 + abs(p3 - p4))/2
let peak = (pa + pb + abs(pa - pb))/2
let dip = (dip + abs(dip))/2
let peak = (peak + abs(peak))/2

* Find the last exit from each 1 % band
* The first regulator rises in its first window; the second is released in its first window.
let r1 = vecmax(time*first*(abs(v(vout) - a1) gt 0.01*a1)) - trise
let r2 = vecmax(time*second*(abs(v(vout) - a2) gt 0.01*a2)) - tfall
let r3 = vecmax(time*first*(abs(v(voutb) - b1) gt 0.01*b1)) - trise
let r4 = vecmax(time*second*(abs(v(voutb) - b2) gt 0.01*b2)) - tfall
let recoverup = (r1 + r4 + abs(r1 - r4))/2
let recoverdown = (r2 + r3 + abs(r2 - r3))/2
let recoverup = (recoverup + abs(recoverup))/2
let recoverdown = (recoverdown + abs(recoverdown))/2

* Take Cq's largest rise above V1 in either regulator
let qa = vecmax(v(xdut.cq) - v(xdut.v1))
let qb = vecmax(v(xdutb.cq) - v(xdutb.v1))
let cqf = (qa + qb + abs(qa - qb))/2

* Print figures
let dip_mv = dip*1e3
let peak_mv = peak*1e3
let recover_up_us = recoverup*1e6
let recover_down_us = recoverdown*1e6
let cq_forward_mv = cqf*1e3
let recover_down_relaxed_us = r3*1e6
print dip_mv peak_mv recover_up_us recover_down_us recover_down_relaxed_us cq_forward_mv

* Write the first regulator's waveform for the datasheet
write step.raw v(vout) @isink[current]
.endc

.end
