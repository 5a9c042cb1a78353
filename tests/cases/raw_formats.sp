RC filter for the raw reader

* Source, 1 kohm and 1 nF, corner at 159.15 kHz
vsource in 0 dc 1 ac 1 pulse(0 1 0 1u 1u 10u 20u)
rseries in out 1k
cshunt out 0 1n

.control
set num_threads=1

* Run an operating point, a transient and an AC sweep
op
set op_plot = $curplot
tran 0.1u 5u
set tran_plot = $curplot
ac dec 10 1k 10meg
set ac_plot = $curplot

* Write all three plots in binary, then in ASCII
write binary.raw {$op_plot}.all
set appendwrite
write binary.raw {$tran_plot}.all
write binary.raw {$ac_plot}.all
unset appendwrite
set filetype=ascii
write ascii.raw {$op_plot}.all
set appendwrite
write ascii.raw {$tran_plot}.all
write ascii.raw {$ac_plot}.all
.endc

.end
