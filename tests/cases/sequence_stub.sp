* Stand-in regulator for the start-up-then-steps measurement test
* VOUT settles at 1.8 V, dips by 0.07 V at 160 us after the supply step and by 0.2 V at 260 us after the
* load step, and Cq's node sits 0.06 V above V1 from 200 us to 210 us.

.subckt renlo VIN VSS VREF VOUT VSNS
vwave VOUT VSS pwl(0 0 20u 1.8 159u 1.8 160u 1.73 161u 1.8 259u 1.8 260u 1.6 261u 1.8)
vv1 V1 VSS 1.2
vcq CQ V1 pwl(0 0 199u 0 200u 0.06 210u 0.06 211u 0)
rsense VSNS VOUT 10k
rref VREF VSS 1meg
.ends
