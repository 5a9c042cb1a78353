* Stand-in regulator for the load-step measurement test
* VOUT follows a set waveform: level 1.795 V in the high-load window and
* 1.8 V in the low-load window, with a dip dh and a bump ph in the first
* and a bump pl and a dip dl in the second, each 2 us wide. Cq's node sits
* 0.05 V above V1 throughout.

.subckt renlo VIN VSS VREF VOUT VSNS
vwave VOUT VSS pwl(0 1.8 7u 1.8 8u {1.795-dh} 9u 1.795 19u 1.795 20u {1.795+ph} 21u 1.795
+ 47u 1.795 49u 1.8 59u 1.8 60u {1.8+pl} 61u 1.8 69u 1.8 70u {1.8-dl} 71u 1.8)
rsense VSNS VOUT 10k
rref VREF VSS 1meg
vv1 V1 VSS 1.2
vcq CQ V1 dc 0.05
.ends
