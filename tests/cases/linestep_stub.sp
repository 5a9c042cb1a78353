* Stand-in regulator for the line-step measurement test
* VOUT settles at 1.802 V in the high-supply window and 1.8 V in the low one,
* with a bump a and a dip b after the rising edge and a bump c and a dip d after
* the falling edge, each 2 us wide. The edges are at 10 us and 95 us.
* Cq's node rises 0.15 V above V1 for 1 us after the falling edge.

.subckt renlo VIN VSS VREF VOUT VSNS
vwave VOUT VSS pwl(0 1.8 10u 1.8 12u 1.802 20u 1.802 21u {1.802+a} 22u 1.802 40u 1.802 41u {1.802-b} 42u 1.802
+ 95u 1.802 97u 1.8 110u 1.8 111u {1.8+c} 112u 1.8 130u 1.8 131u {1.8-d} 132u 1.8)
rsense VSNS VOUT 10k
rref VREF VSS 1meg
vv1 V1 VSS 1.2
vcq CQ V1 pwl(0 0 100u 0 100.5u 0.15 101.5u 0.15 102u 0)
xbias VIN VSS renlo_stub_bias
.ends

* Bias stand-in, so that the bench's bias check finds MNB carrying 1 uA
.subckt renlo_stub_bias VIN VSS
inb VIN NB dc 1u
xmnb NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
.ends
