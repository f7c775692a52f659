# thrush-ring

thrush-ring is an 8-bit, 5 MS/s single-ended pipelined ADC on SKY130 for the columns of a
fluorescence-lifetime image sensor. It converts 0.3 V to 1.5 V from a 5 kOhm column source
with six 1.5-bit stages and a 2-bit flash. Each stage is a flip-around MDAC on MIM
capacitors around an actively-biased ring amplifier, in which a back-to-back PMOS and NMOS,
gates at ground and supply, set the dead zone. SystemVerilog logic aligns and adds the
redundant stage codes. Every analog block is hand-written SPICE on the kit's 1.8 V devices.

```
 column  5 kOhm   2 pF     +--------+   +--------+   +--------+         +--------+   +-------+
 VIN ---/\/\/--+---||-vss  | stage1 |-->| stage2 |-->| stage3 |-- ... --| stage6 |-->| flash |
               |           | 4 + 4  |   | 2 + 2  |   | 1 + 1  |         | 1 + 1  |   | 3 cmp |
               +-bootstrap>| units  |   | units  |   | unit   |         | unit   |   +-------+
                  switch   +--------+   +--------+   +--------+         +--------+       |
                             hi lo        hi lo        hi lo              hi lo        f1 f2 f3
 CLK --> clock_gen --> phi1, phi2, early phases          VREFP VCM VREFN --> ladder --> thresholds
                              |                                                          |
                              +---- correction logic: capture, align, add --> DOUT[7:0], valid
```

## Results

The table below is from the whole run `signoff run signoff/thrush_ring.toml` that `.ci/run`
made on a fresh clone of commit f0b6253 on 2026-12-21, whose circuits and benches are those of
this commit. That run ended SIGNOFF OPEN, with every miss in `signoff/pending`. It was printed
by `scripts/results_table.py --config signoff/thrush_ring.toml --run build/signoff/thrush_ring`.
A figure marked x comes from a bench that holds the extracted stage 1, with stages 2 to 6 and
the other blocks from their schematics, and one marked s from the schematics alone. m marks
the real-number model (characterised on the same circuit), x+m the transistor staircase
against the model, r the correction logic's RTL in Icarus and f its routed layout from the
OpenROAD flow. Rows in bold miss their limit or have no figure, and each stands in
`signoff/pending` with its reason. The note "CPU time" records the time of that run and of
`.ci/run` on a fresh clone.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Samples |
|---|---|---|---|---|---|---|
| staircase_typical | at most 1 LSB | 0 x |  |  |  |  |
| staircase | at most 1 LSB | 0 x | 0 x | 1 x | 0 x |  |
| staircase_10msps | at most 1 LSB | 0 x (fclk=1e+07) |  |  |  |  |
| staircase_mismatch | at most 1 LSB |  |  |  |  | 0 x to 0 x, 3 at ss_hot |
| power | at most 2.2 mW | 1.09 x |  |  |  |  |
| settling | at most 1.2 mV | 0.0924 x | 0.134 x | 0.457 x | 0.198 x |  |
| settling_mismatch | at most 1.2 mV |  |  |  |  | 0.0514 x to 0.577 x, 5 at ss_hot |
| noise | at most 350 uV | 268 x (temp=85) | 280 x (temp=85) |  | 259 x (temp=85) |  |
| comparator_offset | at most 20 mV | 8.41 s (sigma of 30 samples) |  |  |  |  |
| stability | at most 1 mV | 0.146 x | 0.266 x | 0.323 x | 0.0777 x |  |
| stability_mismatch | at most 1 mV |  |  |  |  | 0.457 x to 0.936 x, 5 at ss_cold |
| startup | at most 8 cycles | 5 x | 5 x | 5 x | 5 x |  |
| model_sndr | at least 46 dB | 47.4 m | 48.3 m | 47.8 m | 48.6 m |  |
| model_agreement | at most 1 LSB | 0 x+m | 0 x+m | 1 x+m | 1 x+m |  |
| logic_bench | at most 0 failures | 0 r |  |  |  |  |
| logic_reset | at most 0 outputs | 0 r |  |  |  |  |
| flow_setup_slack | at least 0 ns | 28.5 f |  |  |  |  |
| flow_hold_slack | at least 0 ns | 0.201 f |  |  |  |  |
| flow_violations | at most 0 violations | 0 f |  |  |  |  |
| residue_spread | at most 4 mV | 1.75 x | 0.68 x | 0.457 x | 2.87 x |  |
| **stage_gain_error** | at most 0.2 % | 0.178 x | 0.0951 x | 0.0895 x | 0.278 x |  |
| **stage_offset** | at most 0.5 mV | 1.74 x | 0.913 x | 3.27 x | 3.93 x |  |
| stage_deadzone | at most 1 mV | 0.239 x | 0.543 x | 0.407 x | 0.453 x |  |
| stage_recovery | at most 0.5 mV | 0.14 x | 0.163 x | 0.343 x | 0.442 x |  |
| noise_amplifier_share | at least 10 uV | 186 x (temp=85) | 215 x (temp=85) |  | 155 x (temp=85) |  |
| clock_gap | 1.5 to 4 ns | 2.25 s | 3.07 s | 3 s | 1.73 s |  |
| clock_early_lead_min | at least 1 ns | 1.56 s | 2.17 s | 2.04 s | 1.16 s |  |
| clock_early_lead_max | at most 2.5 ns | 1.56 s | 2.17 s | 2.04 s | 1.16 s |  |
| clock_edges | at most 1 ns | 0.497 s | 0.592 s | 0.622 s | 0.421 s |  |
| clock_power | at most 100 uW | 58.7 s |  |  |  |  |
| bootstrap_ron | at most 500 Ohm | 204 s | 286 s | 233 s | 135 s |  |
| comparator_decision | at most 3 ns | 1.2 s | 1.36 s | 2.4 s | 0.905 s |  |
| comparator_kickback | at most 1 fC | 0.861 s | 0.783 s | 0.766 s | 0.916 s |  |
| ladder_current | at most 5 uA | 3.49 s | 3.02 s | 3.16 s | 4.08 s |  |

Corners: tt is 1.8 V and 27 C, ss_hot 1.7 V and 85 C, ss_cold 1.7 V and 0 C, ff_cold 1.9 V
and 0 C. The noise rows run at 85 C at each of their corners. At tt, ss_hot and ff_cold every
staircase level, each at the centre of its code, reads its ideal code, and at ss_cold 11 of
the 20 read one code high. The settling figures hold for the settling bench's inputs, whose
residues end near both ends of the range and mid-range (0.9 V to 1.02 V). With them the row
also holds at every crossing of 1.7 V and 1.9 V with 0 C and 85 C at tt, ss and ff, and
misses at sf, 0 C, 1.7 V (8.3 mV, `signoff/pending`). The converter's input-referred offset comes from the
rest point of the ring amplifiers and the charge of the summing-node and auto-zero switches
(row stage_offset). The stage gain error misses only at ff_cold (0.278 %). Power at 5 MS/s is
1.09 mW at tt, 0.70 mW at ss_hot, 0.37 mW at ss_cold and 2.04 mW at ff_cold, from the same
staircase runs. The model's SNDR is 47.4 dB to 48.6 dB near Nyquist, and the correction logic meets timing at
10 MHz with 0.20 ns of hold slack, in 2071 um2.

`signoff run signoff/stage1.toml` in the same `.ci/run` ended SIGNOFF PASS. DRC and LVS of
the drawn stage 1 are clean, its planted layout fault is caught, and its one row runs the
extracted stage 1 with its neighbours as schematics: phases from clock_gen, thresholds from
the ladder, and stage 2 as its load.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Samples |
|---|---|---|---|---|---|---|
| settling | at most 1.2 mV | 0.0924 x | 0.134 x | 0.457 x | 0.198 x |  |

`signoff run signoff/crossed.toml` in the same `.ci/run` ended SIGNOFF OPEN. Its rows hold
the worst of the crossed corners in the record and the crossings where later runs missed.
Settling is met at fs, 85 C, 1.7 V and at ff, 85 C, 1.9 V, the staircase at ff, 85 C, 1.7 V,
and the code-edge staircase (levels 0.05 LSB above their code edges) at tt, 85 C, 1.7 V;
every other figure there is missed. The record "Crossed corners" holds every
short bench at the fourteen crossings of 2026-12-20. It was made with the earlier stage deck
(stages 1, 2, 3 and a stage-6 build), the default solver and the 0.42 um summing-node
switches, and has not been made again:

| Row | Limit | ss_cold_high | ff_hot_low | ff_hot_high | ss_hot_high | ff_cold_low | tt_cold_low | tt_cold_high | tt_hot_low | tt_hot_high | tt_rc_high | tt_rc_low | ss_rc_low | ff_rc_high | sf_hot_low | sf_cold_high | sf_cold_low | sf_hot_high | fs_hot_low | fs_cold_high | fs_cold_low | fs_hot_high | Samples |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| **staircase** | at most 1 LSB |  | 1 x |  |  |  |  |  |  |  |  |  |  |  |  |  | 2 x |  | 3 x |  |  |  |  |
| **staircase_edges** | at most 1 LSB |  | 2 x |  |  |  |  |  | 1 x |  |  |  |  |  |  |  |  |  |  |  |  |  |  |
| **settling** | at most 1.2 mV |  |  | 0.268 x |  |  |  |  |  |  |  |  |  |  |  |  | 8.31 x |  | 0.0979 x |  |  |  |  |
| **residue_spread** | at most 4 mV |  | 7.04 x |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 7.49 x |  |  |  |  |
| **stability** | at most 1 mV |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 1.45 x |  |  |  |  |
| **stage_gain_error** | at most 0.2 % |  | 0.763 x |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 1.53 x |  |  |  |  |
| **stage_recovery** | at most 0.5 mV |  | 6.37 x |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 16 x |  |  |  |  |
| **stage_offset** | at most 0.5 mV |  | 4.82 x |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 9.93 x |  |  |  |  |
| **stage_deadzone** | at most 1 mV |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | no value |  |  |  |  |

The crossings in the record are ss at 0 C and 1.9 V (ss_cold_high), ff at 85 C and 1.7 V (ff_hot_low), ff
at 85 C and 1.9 V (ff_hot_high), tt with passives high and low, ss and ff with their passives at the opposite extreme, and sf and
fs at both temperature and supply extremes. `signoff/crossed.toml` also lists ss at 85 C and
1.9 V, ff at 0 C and 1.7 V and tt at the four crossings of 1.7 V and 1.9 V with 0 C and 85 C,
which the record does not hold; the settling bench and the code-edge staircase alone were run
there (datasheet, section "Settling over supply and temperature", and the attempts record). The datasheet sets the extracted figures beside
the schematic ones and gives each row's least, typical and largest figure.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines (read
`signoff help`). Only a run that ends in SIGNOFF PASS is signed off. A run that ends in
SIGNOFF OPEN has failed only on items listed in `signoff/pending`, and is not signed off.
It also needs ngspice 45 with the XSPICE d_cosim model, Icarus Verilog 13, Magic and Netgen
(which `signoff` runs for DRC, LVS and extraction), Yosys and OpenROAD with the OpenROAD flow
scripts under `$FLOW_HOME` (for the correction logic's flow), the SKY130 kit under
`$PDK_ROOT`, GNU make and Python 3.11 or later with the `klayout` module, which draws the
stage-1 layout. `make plots`, `make linearity` and `make layout-plot` also need matplotlib
and the `klayout` command.

## Commands

Run the converter's staircase at the typical corner:

    make staircase

Draw stage 1 into `build/layout/stage1.gds`:

    make layout

Run the staircase and the short benches once at the fifteen crossed corners and write their
record, "Crossed corners", into `doc/` (outside CI; the fourteen crossings without the
staircase took about 120 CPU-minutes, and the staircase adds about 5 CPU-minutes a crossing on
an idle machine):

    make crossed

Run the stage deck with 50 mismatch seeds at ss_cold and ss_hot, settling at ss_hot and
stability at ss_cold with 50 seeds each, and write the record of each stage's rest current and
every seed's figures into `doc/` (outside CI, several hundred CPU-minutes):

    make mismatch

Characterise the four corners with the model bench, then run the model's 65536-sample sine
histogram and its frequency and amplitude sweeps, and write the record "Model linearity"
into `doc/` with its two plots (about 20 CPU-minutes, outside CI):

    make linearity

Run the tests (the measurement scripts' tests, the logic benches, and `signoff run` on each
configuration, followed by the open items):

    make test

`.ci/run` installs what the tests use and calls `make test` on a fresh build.

Print a run's rows at every corner as a Markdown table (`--rst` gives a list-table):

    python3 scripts/results_table.py --config signoff/thrush_ring.toml --run build/signoff/thrush_ring

## Layout of the project

| Folder | Contents |
|---|---|
| `netlist/` | one SPICE subcircuit a block |
| `layout/` | klayout.db script that draws stage 1 |
| `rtl/` | correction logic and its d_cosim wrapper |
| `model/` | real-number model of the converter and the script that characterises its parameters |
| `flow/` | the correction logic's OpenROAD flow setup and the script that runs it |
| `benches/` | ngspice decks of the rows and their post scripts, the model, agreement and logic benches |
| `signoff/` | configurations (the converter, the drawn stage 1, the crossed corners), the locked limits and the open items |
| `scripts/` | datasheet plots, the layout picture, the crossed-corner and linearity records and the results table |
| `tests/` | tests of the measurement scripts and the correction logic's pattern testbench; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| `doc/` | datasheet, design notes, model note, design review, design failures, attempts, records and CPU time |
