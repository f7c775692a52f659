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

Every figure below is from the schematic (junction areas and estimated wire loads, no
layout yet), from the whole run `signoff run signoff/thrush_ring.toml` of 2026-12-19 on
the committed design, which ended SIGNOFF OPEN. The run that `.ci/run` made on a fresh
clone gave the same figures. Rows in bold are not met and stand in `signoff/pending`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| staircase_typical, worst code error | at most 1 LSB | 1 | | | |
| staircase, worst code error | at most 1 LSB | 1 | 1 | 1 | 1 |
| staircase_10msps (stretch) | at most 1 LSB | 1 | | | |
| power at 5 MS/s | at most 2.2 mW | 0.937 | | | |
| **settling, stage-1 residue at 40 ns** | at most 1.2 mV | 0.04 | 3.21 | 0.96 | 0.04 |
| noise at 85 C, input-referred (estimate) | at most 350 uV | 252 | 266 | | 254 |
| comparator_offset, sigma of 30 samples | at most 20 mV | 8.41 | | | |
| stability, ringing over the last 20 ns | at most 1 mV | 0.10 | 0.15 | 0.24 | 0.06 |
| startup, cycles to the first correct code | at most 8 | 5 | 5 | 5 | 5 |
| **model_sndr, model_agreement** | | not built | | | |
| **logic_bench, logic_reset** | | not built | | | |
| **flow_setup_slack, flow_hold_slack, flow_violations** | | not built | | | |

Corners: tt is 1.8 V and 27 C, ss_hot 1.7 V and 85 C, ss_cold 1.7 V and 0 C, ff_cold 1.9 V
and 0 C. The noise row runs at 85 C at each of its corners. The datasheet
(`doc/datasheet.rst`) holds the project's own rows, the block figures and the plots.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines (read
`signoff help`). Only a run that ends in SIGNOFF PASS is signed off. A run that ends in
SIGNOFF OPEN has failed only on items listed in `signoff/pending`, and is not signed off.
It also needs ngspice 45 with the XSPICE d_cosim model, Icarus Verilog 13, Magic and Netgen
(which `signoff` runs for DRC, LVS and extraction), the SKY130 kit under `$PDK_ROOT`, GNU make
and Python 3.11 or later with the `klayout` module, which draws the stage-1 layout.
`make plots` and `make layout-plot` also need matplotlib and the `klayout` command.

## Commands

Run the converter's staircase at the typical corner:

    make staircase

Draw stage 1 into `build/layout/stage1.gds`:

    make layout

Run the short benches once at the fourteen crossed corners and write their record into
`doc/crossed.rst` (about 150 CPU-minutes, outside CI):

    make crossed

Run the tests (the measurement scripts' tests, the logic self-check, and `signoff run` on
each configuration, followed by the open items):

    make test

`.ci/run` installs what the tests use and calls `make test` on a fresh build.

## Layout of the project

| Folder | Contents |
|---|---|
| `netlist/` | one SPICE subcircuit a block |
| `layout/` | klayout.db script that draws stage 1 |
| `rtl/` | correction logic and its d_cosim wrapper |
| `benches/` | ngspice decks of the rows and their post scripts |
| `signoff/` | configurations (the converter, the drawn stage 1, the crossed corners), the locked limits and the open items |
| `scripts/` | datasheet plots, the layout picture and the crossed-corner record |
| `tests/` | tests of the post scripts and the logic self-check; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| `doc/` | datasheet, design notes, design review, design failures, attempts and CPU time |
