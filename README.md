# Renlo

Renlo is a capacitor-free, three-stage low-dropout regulator for the always-on domain of a SKY130 microcontroller. It delivers 1.8 V at 50 uA to 10 mA from a 2.3 V to 3.6 V supply over -40 C to 105 C, and it is stable with only the domain's 300 pF of on-chip MIM decoupling. Its compensation is the minimized-Q adaptive-zero scheme: an outer Miller capacitor Cm from the sensed output to stage 1's output V1, and a capacitor Cq from V1 to the quiet ground through a triode PMOS, R_AZC, whose overdrive is set by a sensed copy of the load current.

```
 VREF, FB --> [renlo_ota] --V1--> [renlo_gain2] --VG--> [renlo_pass] --VOUT--+-- load, 300 pF
                  |   ^                 ^                                     |
                  |   +----- [Cm] ------|--------------- VSNS <---- 10 k -----+
        [R_AZC + Cq] to VSS         M_SEN senses VG                           |
                                                                               |
 FB <------------------------------- [renlo_divider] ------------------ VSNS --+
 renlo_core = renlo_ota + renlo_gain2 + renlo_comp. renlo_bias feeds NB and PC.
```

## Results

RESULTS_TABLE

## Set up and run

Renlo needs ngspice, xschem, the sky130A kit under `PDK_ROOT` and the sign-off command `signoff`, which judges every row against the locked limits. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

On a fresh machine, set up and build with:

```sh
python3 -m pip install numpy scipy control matplotlib pytest
make netlists
```

Run the sign-off and the tests with:

```sh
make signoff
make test
```

`.ci/run` does all four and prints `signoff/pending`. While you work, `make sim BENCH=loop CORNER=ff_hot` runs one bench at one corner, and `python3 -m renlo.nodal --corner ff_hot --no-cq` runs the nodal model of the loop.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols (renlo_ota, renlo_gain2, renlo_comp, renlo_pass, renlo_bias, renlo_divider) and renlo_core |
| `spice/renlo.spice` | the hand-written top level with its wire loads |
| `bench/` | the ngspice testbenches, one per figure group |
| `renlo/` | the Python package: raw-file reader, Tian return ratio and margins, nodal model |
| `signoff/` | the sign-off configuration, the locked limits copy and the pending list |
| `tests/` | unit tests, inputs written here (`cases/`) and planted faults (`faults/`) |
| `doc/` | design notes, the design review table and the block pages |
