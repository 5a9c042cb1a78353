Two-pole loop with a Tian probe

* Stage 1, inverting, gain 100 with its pole at 1 kHz
g1 n1 0 load 0 100u
r1 n1 0 1meg
c1 n1 0 159.15494p

* Stage 2, gain 10 into pin and load in parallel, pole at 1 MHz from 15.915 pF in all
g2 0 pin n1 0 1m
r2 pin 0 20k
c2 pin 0 10p
rl load 0 20k
cl load 0 5.91549p

* Tian probe between pin and load
vinj pin load dc 0 ac 1
iinj 0 pin dc 0 ac 0

.control
set num_threads=1
op

* Run the voltage and the current injection
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 10 1g
set voltage_run = $curplot
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 1g
set current_run = $curplot

* Write both runs to one file
setplot $voltage_run
write loop.raw v(pin) v(load) i(vinj)
set appendwrite
setplot $current_run
write loop.raw v(pin) v(load) i(vinj)
.endc

.end
