# Renlo

Renlo is a capacitor-free, three-stage low-dropout regulator for the always-on domain of a SKY130 microcontroller. It delivers 1.8 V at 50 uA to 10 mA from a 2.3 V to 3.6 V supply over -40 C to 105 C, and it is stable with only the domain's 300 pF of on-chip MIM decoupling. Its compensation is the minimized-Q adaptive-zero scheme: an outer Miller capacitor Cm from the sensed output to stage 1's output V1, and a capacitor Cq from V1 to the quiet ground through a triode PMOS, R_AZC, whose overdrive is set by a sensed copy of the load current.

```
        +-----------+  V1   +-------------+  VG   +------------+  VOUT
 VREF ->| renlo_ota |--+--->| renlo_gain2 |--+--->| renlo_pass |---+--------+
 FB --->|  stage 1  |  |    |   stage 2   |  |    |   stage 3  |   |  10 k  |
        +-----------+  |    +-------------+  +-> M_SEN          +-/\/\/-+ VSNS --+-- load, 300 pF
                       +--[R_AZC]--[Cq]-- VSS                            |
                       +--------------------[Cm]-------------------------+
 FB <------------------------------------------- [renlo_divider] <-------+
 renlo_core = renlo_ota + renlo_gain2 + renlo_comp (Cm, Cq, R_AZC, M_SEN and R_AZC's control).
 renlo_bias feeds NB and PC to the core.
```

## Results

Every figure below comes from the schematic: transistors of the kit with junction areas and estimated
wire loads, no layout yet. Run S is the sign-off of 2026-12-24, `make signoff` (`signoff run
signoff/renlo.toml`, verdict SIGNOFF OPEN with model_agreement pending); run C is `make sim BENCH=<bench>
CORNER=<corner>` on the same tree for benches whose row names the typical corner only. Worst is over every
corner, load and supply that the row asks for; mismatch rows give mean -/+ 3 sigma of 20 samples.

| Row | Limit | Typical | Worst (where) | Source | Run |
|---|---|---|---|---|---|
| regulates_tt, output after start-up, 1 mA | 1.746 to 1.854 V | 1.7975 V | 1.7975 V (tt) | schematic | S |
| regulates, output after start-up | 1.746 to 1.854 V | 1.797 to 1.798 V | 1.7956 V (ff_hot, 10 mA, 1 ms ramp) | schematic | S |
| startup_time | at most 50 us | 2.44 us | 5.56 us (ss_cold, 10 mA, 10 us ramp) | schematic | S |
| startup_peak | at most 150 mV | 115.6 mV | 115.6 mV (tt, 50 uA, 10 us ramp) | schematic | S |
| phase_margin, 50 uA to 10 mA | at least 45 deg | 59.4 deg at 50 uA | 49.4 deg (ff_hot, 50 uA) | schematic | S |
| gain_margin | at least 10 dB | 23.2 dB at 50 uA | 20.3 dB (ff_hot, 50 uA) | schematic | S |
| step_dip, 50 uA to 10 mA in 2 us | at most 300 mV | 85.7 mV | 85.7 mV (tt) | schematic | S |
| step_peak | at most 300 mV | 90.5 mV | 97.9 mV (ss_cold) | schematic | S |
| step_recover_up | at most 10 us | 2.07 us | 2.15 us (ss_cold) | schematic | S |
| step_recover_down | at most 10 us | 3.20 us | 3.20 us (tt) | schematic | S |
| psrr_10k, 1 mA | at least 35 dB | 37.2 dB | 36.4 dB (ss_cold) | schematic | S |
| psrr_1meg, 1 mA (stretch) | at least 20 dB | 0.82 dB | 0.28 dB (ss_cold), unmet | schematic | S |
| vout_low, mean - 3 sigma | at least 1.746 V | 1.7788 V | 1.7773 V (ff_hot, 2.3 V) | schematic | S |
| vout_high, mean + 3 sigma | at most 1.854 V | 1.8115 V | 1.8121 V (ss_cold, 2.3 V) | schematic | S |
| input_offset, mean -/+ 3 sigma | -12 to 12 mV | -5.57 to 4.54 mV | -5.58 mV (ss_cold) | schematic | S |
| low_supply, 10 mA, 2.3 V against 3.3 V | at most 2 % | 0.018 % | 0.021 % (ff_hot) | schematic | S |
| quiescent, 3.3 V, 50 uA | at most 50 uA | 40.2 uA | row is typical only; 33.6 uA at ss_cold, 51.0 uA at ff_hot | schematic | S, C |
| model_agreement, 1 mA | at most 6 deg | not measured | no model bench yet | model | pending |
| output_noise, 10 Hz to 100 kHz, 1 mA (stretch) | at most 250 uVrms | 54.9 uVrms | row is typical only; 60.6 uVrms at ff_hot | schematic, .noise estimate | S, C |
| vsns_open (project row) | at most 1.95 V | 1.845 V | row is typical only; 1.846 V at ss_cold | schematic | S, C |
| bias_start (project row) | at least 0.5 uA | 0.98 uA | 0.71 uA (ss_cold) | schematic | S |

The planted fault `tests/faults/no_startup.patch`, which leaves out the bias block's start-up injection, is
caught by regulates_tt in run S. The loop's margins with and without Cq, from the nodal model, are in
`doc/nodal.rst`.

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
