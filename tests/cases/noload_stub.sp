* Stand-in regulator for the no-load measurement test
* The bench stops at 106 us. VOUT has a 4 mV bump at 81 us, before the last 20 us, and a 1.5 mV bump
* at 91 us, inside them, and the regulator draws 50 uA from VIN throughout.

.subckt renlo VIN VSS VREF VOUT VSNS
vwave VOUT VSS pwl(0 1.8 80u 1.8 81u 1.804 82u 1.8 90u 1.8 91u 1.8015 92u 1.8)
iq VIN VSS dc 50u
rsense VSNS VOUT 10k
rref VREF VSS 1meg
.ends
