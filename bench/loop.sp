Renlo loop gain by Tian double injection

.include "../spice/renlo.spice"

.param iload=1m

* Supply and reference
vsupply supply 0 dc {vdd}
rsupply supply vin 0.5 $ source impedance of a real supply
vrefsource refsource 0 dc 0.6
rref refsource vref 20k $ output impedance of the reference

* Regulator, VSNS on the load node
xdut vin 0 vref pin load renlo

* Tian probe, a series source from pin to load and a shunt current into pin
* The 10 kohm VOUT-to-VSNS link inside renlo bypasses the probe by about 5 % at 1 MHz.
* Tian's ratio counts the link as a loop of its own, about 2 Z_load / 10 kohm (near -20 dB at
* 1 MHz and 20 dB less per decade above), which can set the gain margin.
vinj pin load dc 0 ac 1
iinj 0 pin dc 0 ac 0

* Load, 165 plates of 30 um by 30 um at 1.818 pF each (sw_cap_mim_ca of 2 fF/um2 on 30.15 um sides), 300.0 pF in all
xcload load 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=165 m=165 $ the domain's decoupling
isink load 0 dc {iload}

.control
set num_threads=1
save v(pin) v(load) i(vinj)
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

* Write both runs to one file for renlo.loop
setplot $voltage_run
write loop.raw v(pin) v(load) i(vinj)
set appendwrite
setplot $current_run
write loop.raw v(pin) v(load) i(vinj)
.endc

.end
