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
 renlo_core = renlo_ota + renlo_gain2 + renlo_comp (Cm, Cq, R_AZC, M_SEN and R_AZC's control), drawn in Magic.
 renlo_bias feeds NB to the core.
```

## Results

Every figure below comes from the whole regulator with the compensation core drawn and extracted
(capacitance only), and the bias block, the pass device and the divider as schematic transistors with
junction areas and estimated wire loads. Run S is the sign-off of 2026-12-24, `make signoff`, which runs
`signoff run signoff/renlo.toml` (verdict SIGNOFF OPEN, with line_step pending) and `signoff run
signoff/renlo_core.toml` (SIGNOFF PASS); its run folder is `build/signoff/renlo`. Run C is `signoff sim
signoff/renlo.toml iq --corner <corner> --at vdd=3.3` on the same tree, for the quiescent row, which names
the typical corner only. Run R is `make records`, the model's long records. Run X is `make crossings`
(`doc/crossings.rst`), on the same design. Worst is over every corner, load and supply that the row asks for;
mismatch rows give mean -/+ 3 sigma of 20 fixed-seed samples. The report of `signoff run
signoff/renlo.toml` calls its rows "met on the schematic", because the bias block, the pass device and the
divider have no layout; the core in each of its decks is the extraction of build/layout/renlo_core.gds. The
datasheet, `doc/datasheet.md`, lists the same rows from the same run, generated from its `spec/values.csv`.

| Row | Limit | Typical | Worst (where) | Source | Run |
|---|---|---|---|---|---|
| regulates_tt, output after start-up, 1 mA | 1.746 to 1.854 V | 1.7978 V | 1.7978 V (tt) | extracted core | S |
| regulates, output after start-up | 1.746 to 1.854 V | 1.797 to 1.798 V | 1.7954 V (ff_hot, 10 mA, 10 us ramp) | extracted core | S |
| startup_time | at most 50 us | up to 11.3 us | 11.9 us (ss_cold, 10 mA, 10 us ramp) | extracted core | S |
| startup_peak | at most 150 mV | up to 13.4 mV | 15.2 mV (ff_hot, 50 uA, 1 ms ramp) | extracted core | S |
| phase_margin, 50 uA to 10 mA | at least 45 deg | 62.2 deg at 50 uA | 53.1 deg (ss_cold, 50 uA); 47.7 deg at the crossing ss_cold_rc_low | extracted core | S, X |
| gain_margin | at least 10 dB | 23.0 dB at 50 uA | 20.3 dB (ff_hot, 50 uA) | extracted core | S |
| step_dip, 50 uA to 10 mA in 2 us | at most 300 mV | 100.7 mV | 104.6 mV (ff_hot) | extracted core | S |
| step_peak | at most 300 mV | 103.5 mV | 106.5 mV (ss_cold) | extracted core | S |
| step_recover_up | at most 10 us | 2.11 us | 2.13 us (ss_cold) | extracted core | S |
| step_recover_down | at most 10 us | 4.07 us | 4.07 us (tt) | extracted core | S |
| psrr_10k, 1 mA | at least 35 dB | 36.8 dB | 35.9 dB (ss_cold); 33.7 dB at the crossing ff_hot_rc_high, unmet | extracted core | S, X |
| psrr_1meg, 1 mA (stretch) | at least 20 dB | 0.45 dB | -0.005 dB (ss_cold), unmet | extracted core | S |
| vout_low, mean - 3 sigma | at least 1.746 V | 1.7791 V | 1.7777 V (ff_hot, 2.3 V) | extracted core | S |
| vout_high, mean + 3 sigma | at most 1.854 V | 1.8159 V | 1.8163 V (ss_cold, 2.3 V) | extracted core | S |
| input_offset, mean -/+ 3 sigma | -12 to 12 mV | -5.54 to 5.90 mV | 6.21 mV (ff_hot) | extracted core | S |
| low_supply, 10 mA, 2.3 V against 3.3 V | at most 2 % | 0.030 % | 0.039 % (ff_hot) | extracted core | S |
| quiescent, 3.3 V, 50 uA | at most 50 uA | 33.1 uA | row is typical only; 41.5 uA at ff_hot, 26.7 uA at ss_cold | extracted core | S, C |
| model_agreement, 1 mA | at most 6 deg | 0.13 deg | row is typical only; 0.04 deg at ss_cold, 0.29 deg at ff_hot | model against extracted core | S |
| output_noise, 10 Hz to 100 kHz, 1 mA (stretch) | at most 250 uVrms | 54.9 uVrms | row is typical only; 60.6 uVrms at ff_hot from the model's .noise run | extracted core, .noise estimate | S |
| vsns_open (project row) | at most 1.95 V | 1.845 V | row is typical only | extracted core | S |
| bias_start (project row) | at least 0.5 uA | 0.98 uA | 0.71 uA (ss_cold) | extracted core | S |
| saturation (project row), least Vds - Vdsat | at least 100 mV | 187 mV | 174 mV (ss_cold); 149 mV at the crossing ss_cold_rc_low | extracted core | S, X |
| razc_window (project row), R_AZC at 50 uA | 30 to 90 kohm | 59.8 kohm | 45.7 kohm (ff_hot); open at 2.3 V when cold or typical, as designed | extracted core | S, X |
| razc_open (project row), R_AZC at 1 mA | at least 10 Mohm | 30 Mohm | 12.7 Mohm (ff_hot) | extracted core | S |
| quiescent_corners (project row), 2.3 V and 3.6 V | at most 50 uA | 35.2 uA at 2.3 V | 43.2 uA (ff_hot, 2.3 V) | extracted core | S |
| phase_margin_mismatch (project row), 50 uA, ff_hot | at least 45 deg | 55.1 deg nominal at ff_hot | 50.7 deg (ff_hot); 43.4 deg at the crossing ss_cold_rc_low, unmet | extracted core | S, X |
| model_phase_margin (project row), 50 uA | at least 45 deg | 62.1 deg | 53.0 deg (ss_cold) | model | S |
| line_step (project row), 2.3 V to 3.6 V and back, 5 us edges | at most 150 mV | 72.8 to 161.7 mV | 342.7 mV (ss_cold, 50 uA), unmet | extracted core | S |
| line_step_fast (project row, stretch), 1 us edges | at most 150 mV | 780 to 1336 mV | 1525 mV (ss_cold, 50 uA), unmet | extracted core | S |
| phase_margin_light (project row, stretch), no load and 20 uA | at least 45 deg | 5.7 deg with no load | -4.3 deg (ff_hot, no load), unmet | extracted core | S |
| ground_current (project row), 10 mA | at most 1500 uA | 1026 uA | 1363 uA (ss_cold) | extracted core | S |
| core_offset (core alone, open loop) | -4 to 4 mV | 0.25 mV | 0.42 mV (ff_hot) | extracted core | S |
| core_area | at most 30,000 um2 | 27,356 um2 | 212.4 um by 128.8 um | layout | S |

The drawn core passes DRC in the kit's KLayout deck and in Magic's full rules, and matches
build/netlist/renlo_core.spice in LVS (run S). The planted faults are caught: `tests/faults/no_startup.patch`,
which leaves out the bias block's start-up injection, by regulates_tt; `tests/faults/cq_plate_open.patch`,
which leaves Cq's bottom plates unstrapped in the layout script, by LVS; and `tests/faults/cm_two_units.patch`,
which draws Cm as two units in the schematic and the layout alike, by the model's model_phase_margin
(32.2 deg at ss_cold) and the loop bench's phase_margin (32.4 deg at ss_cold). The model, its pole table,
budgets and noise contributors are in `doc/model.rst`, the core's operating points and quiescent budget in
`doc/core.rst`, and the crossings in `doc/crossings.rst`.

![Layout of renlo_core](doc/layout.png)

## Set up and run

Renlo needs ngspice, xschem, Magic, Netgen, KLayout, the sky130A kit under `PDK_ROOT` and the sign-off command `signoff`, which judges every row against the locked limits, and DRC, LVS and extraction for the drawn core. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

On a fresh machine, set up and build with:

```sh
python3 -m pip install numpy scipy control matplotlib pytest
make netlists layout
```

Run the sign-off and the tests with:

```sh
make signoff
make test
```

`make signoff` runs `signoff run` on every configuration in `signoff/`. `.ci/run` does all four and prints `signoff/pending`. While you work, `make sim BENCH=loop CORNER=ff_hot` runs one bench at one corner (`BENCH=model` runs the model), `make records` writes the model's long records, `make datasheet` redraws the datasheet's plots and table from a sign-off run, `make crossings` runs the corner crossings (outside CI) and `make picture` redraws `doc/layout.png` from the GDS with `layout/png.py`.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols (renlo_ota, renlo_gain2, renlo_comp, renlo_pass, renlo_bias, renlo_divider), renlo_core, and `renlo.sym`, the symbol that you place in your own schematic |
| `spice/renlo.spice` | the hand-written top level with its wire loads |
| `bench/` | the ngspice testbenches, one per figure group |
| `layout/` | the Magic scripts that draw renlo_ota, renlo_gain2 and renlo_comp and place them in renlo_core, and the picture script |
| `renlo/` | the Python package: raw-file reader, Tian return ratio and margins, nodal network, the model bench and its budgets, supply-ripple paths, device lookup, operating-point bench, crossings |
| `signoff/` | the sign-off configurations (renlo.toml, renlo_core.toml), the locked limits copy and the pending list |
| `tests/` | unit tests, inputs written here (`cases/`) and planted faults (`faults/`) |
| `doc/` | the datasheet with its generated plots (`doc/figures/`, made by `doc/figures/plot.py`), the block pages (core, bias, model, crossings), the design review table, design-failure notes and the layout picture |
