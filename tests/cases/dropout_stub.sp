* Stand-in regulator for the dropout measurement test
* VOUT is set per supply, v33 above 2.8 V and v23 below, and the bias
* probe sees a kit device carrying 1 uA.

.subckt stub_bias VIN VSS
ibias VIN gate 1u
xmnb gate gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt renlo VIN VSS VREF VOUT VSNS
xbias VIN VSS stub_bias
bout VOUT VSS v = V(VIN) > 2.8 ? v33 : v23
rsense VSNS VOUT 10k
rref VREF VSS 1meg
.ends
