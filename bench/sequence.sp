Renlo start-up then steps

* The supply ramps to 2.3 V in 10 us with a 50 uA load, so every node starts from its state after a
* start at the lowest supply, not from an operating point. The supply then steps to 3.6 V in 5 us,
* and the load steps to 10 mA and back in 2 us.

.include "../spice/renlo.spice"

.param tline=150u tload=250u tstop=350u
.csparam tline={tline}
.csparam tload={tload}
.csparam tstop={tstop}

* Supply and reference
vsup sup 0 pwl(0 0 10u 2.3 {tline} 2.3 {tline + 5u} 3.6)
rsup sup vin 0.5 $ supply source impedance
vrefsrc refsrc 0 dc 0.6
rref refsrc vref 20k $ reference source impedance

* Regulator
xdut vin 0 vref vout vout renlo

* Load
* The sink has 0.1 V of compliance, so that it cannot pull a dead output below ground.
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=165 m=165 $ 165 x (30.15 um)^2 x 2 fF/um2 = 300 pF
vdemand demand 0 pwl(0 50u {tload} 50u {tload + 2u} 10m {tload + 50u} 10m {tload + 52u} 50u)
bsink vout 0 i=tanh(max(v(vout),0)/0.1)*v(demand)

.control
save v(vout) v(xdut.cq) v(xdut.v1)

* Start from a dead supply
tran 5n $&tstop 0 20n uic

* Judge each window against the level that ends it
let index = vector(length(time))
let last = length(time) - 1
let line = (time ge tline)*(time lt tload)
let load = time ge tload
let vline = v(vout)[vecmax(index*(time lt tload))]
let vload = v(vout)[last]
let line_dev_mv = vecmax(abs(v(vout) - vline)*line)*1e3
let load_dev_mv = vecmax(abs(v(vout) - vload)*load)*1e3
let cq_forward_mv = vecmax((v(xdut.cq) - v(xdut.v1))*(time ge tline))*1e3
print line_dev_mv load_dev_mv cq_forward_mv
.endc

.end
