# laimix

laimix is the receive mixer of a wearable-telemetry radio on SKY130. It is a
MOSFET-only double-balanced Gilbert cell for the WMTS bands (608 to 614, 1395
to 1400 and 1427 to 1432 MHz), converting to an IF of 20 to 100 MHz. A
common-gate NMOS pair takes the 50 ohm differential RF input, an NMOS quad
commutates its current at the LO rate, and PMOS triode loads, held at the
drop of a res_high_po reference by a replica loop, set the gain. A limiting
LO buffer squares up the LO sine and drives the quad make-before-break, a
source-follower buffer drives the next IF stage, and a static test mode lets
a production tester check the gain with no LO.

Every block is transistors. All four blocks (core, replica bias, LO buffer
and IF buffer) are drawn in Magic, and every row is simulated on their
extraction, with only the wires between blocks estimated. The Python model (model/) follows the
reference paper's gain and noise expressions and is held to the transistors.

## 1. Block diagram

```
          IREF                               TEST   LOPOL
           |                                   |      |
   +----------------+                    +------------------+
   | laimix_replica |                    |   laimix_lobuf   |<---- LOP, LON
   +----------------+                    +------------------+
     VBN  VBCG  VBL                          GP         GN
      |    |     |                            |          |
RFP ->+----+-----+----------------------------+----------+-----+
RFN ->|                 laimix_core (drawn)                    |
      | CG pair + sinks  ->  quad  ->  triode loads            |
      +-------------------------------+-------------------------+
                                      | OUTP, OUTN
                               +--------------+
                  TEST ------->| laimix_ifbuf |----> IFP, IFN  (next IF stage)
                               +--------------+----> ATP, ATN  (tester, TEST = 1)
```

The blocks are hand-written SPICE subcircuits, one a file, listed in the
following table. The currents are those that the mirror ratios set against
the 100 uA reference.

| Block | File | Contents |
|---|---|---|
| Input | cells/laimix_input.sp | common-gate nfet_01v8 pair (240 / 0.15 um), mirrored sinks (180 / 1.8 um) at 1.2 mA each |
| Quad | cells/laimix_quad.sp | four nfet_01v8_lvt switches (64 / 0.15 um) |
| Loads | cells/laimix_load.sp | pfet_01v8_lvt triode loads (160 / 2.5 um) |
| Core | cells/laimix_core.sp | the three above, drawn by layout/laimix_core.tcl |
| Replica | cells/laimix_replica.sp | IREF mirror, CG gate bias, res_high_po reference, replica load, five-transistor OTA, start-up pull-down on VBL |
| LO buffer | cells/laimix_lobuf.sp | per phase: MIM coupling, lvt self-biased inverter, offset limiting inverter, NAND-NAND override mux, skewed drivers |
| IF buffer | cells/laimix_ifbuf.sp | nfet_01v8_lvt followers at 0.75 mA each, transmission gates to ATP/ATN |
| Top level | cells/laimix.sp | laimix, laimix_open (loops brought out), laimix_resload (res_high_po loads), estimated loads of the wires between blocks |
| Resistor-load core | cells/laimix_core_res.sp | the core with res_high_po loads of the same drop, for comparison |

## 2. Ports

The top cell `laimix` has the ports below.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, ground |
| RFP, RFN | in | RF, 50 ohm per side, AC-coupled on the board |
| LOP, LON | in | LO sine at RF minus IF, 0.15 to 0.6 V peak per side (0.3 V nominal) from 50 ohm, AC-coupled on chip |
| IFP, IFN | out | IF to the next stage, 1 pF per side, DC 0.36 V (ss_cold) to 0.92 V (ff_hot), 0.63 V at tt (idle bench, four extracted blocks, sign-off run at commit 341752a, runs/signoff) |
| ATP, ATN | out | analog test pins, driven only when TEST = 1 |
| IREF | in | 100 uA reference current |
| TEST, LOPOL | in | static CMOS inputs |

The test mode is decoded as below. With TEST = 0 and no LO the buffer rests
with both quad gates high, so the input stays biased and matched, and both
gates are never low together from the end of a 1 us supply ramp on.

| TEST | LOPOL | GP | GN | Quad | IF sign |
|---|---|---|---|---|---|
| 0 | x | LO | LO, inverted | commutating | mixing |
| 0 | x | VDD | VDD | all on (no LO) | none |
| 1 | 0 | VDD | VSS | XM1, XM4 on | + |
| 1 | 1 | VSS | VDD | XM2, XM3 on | - |

## 3. Results

The datasheet, doc/datasheet.rst, gives every row with its limit, its
figures at every corner and where each comes from, with the test mode, the
LO range, start-up, the model and the plots. Its results table is repeated
below. Both are written by doc/results_table.py (`make results_table`)
from runs/signoff/rows.csv, which `make signoff_record` copies from the
sign-off run named in the table. Transistor rows run on the four extracted
blocks, with only the wires between blocks estimated (cells/laimix.sp), and
each run's netlist names every block as extracted by Magic.

<!-- results table: written by doc/results_table.py from runs/signoff/rows.csv -->
| Row | Limit | tt | ss_cold | ff_hot | Status | Source |
|---|---|---|---|---|---|---|
| Whole mixer at typical: conversion gain, 1.43 GHz RF to 20 MHz IF | at least 10 dB | 16.2 dB |  |  | met | four extracted blocks |
| Conversion gain, 1.43 GHz RF, 20 MHz IF, every corner (extracted core) | at least 10 dB | 16.2 dB | 22.6 dB | 12.3 dB | met | four extracted blocks |
| Gain at 611 MHz less gain at 1.43 GHz, 20 MHz IF (extracted core) | -3 to 3 dB | 0.63 dB | 1.37 dB | 0.535 dB | met | four extracted blocks |
| S11, worst over the three WMTS bands and both static quad states (extracted core) | at most -8 dB | -17.6 dB | -15 dB | -18.2 dB | met | four extracted blocks |
| Supply power while mixing at 1.43 GHz | at most 28 mW | 12.7 mW |  |  | met | four extracted blocks |
| Phase of the 20 MHz test-mode gain, LOPOL high against LOPOL low | 170 to 190 deg | 180 deg | 180 deg | 180 deg | met | four extracted blocks |
| Share of 30 mismatch samples whose test-mode gain times the switching factor reaches 9 dB (28 of 30) | at least 0.93 |  | 1 |  | met | four extracted blocks |
| IF output DC offset, the worse LOPOL state, mean plus and minus 3 sigma, no trim | -25 to 25 mV |  | -16.1 to 16 mV |  | met | four extracted blocks |
| Least Vds - Vdsat over sinks, common-gate devices and conducting switches | at least 50 mV |  | 223 mV |  | met | four extracted blocks |
| Phase margin of the replica-bias loop with the load gates as its load | at least 45 deg | 78 deg | 64.6 deg | 84.3 deg | met | four extracted blocks |
| Phase margin of the self-biased LO input stage | at least 45 deg | 92.2 deg | 89.2 deg | 95 deg | met | four extracted blocks |
| Replica bias and LO input bias within 1 % of final after a supply ramp | at most 10 us | 0.78 us | 0.729 us | 0.917 us | met | four extracted blocks |
| Model gain from operating points less transistor gain, 1.43 GHz | -1.5 to 1.5 dB | 0.424 dB | 1.11 dB | 0.182 dB | met | model |
| Gain predicted from test mode less transistor gain, 1.43 GHz | -1.5 to 1.5 dB | 0.404 dB | 0.805 dB | 0.409 dB | met | model |
| SSB noise figure, model estimate from .noise with the quad static | at most 14 dB | 10.3 dB |  |  | met (stretch) | model |
| Two-tone IIP3 on the schematic, recorded by make iip3 | at least -12 dBm | -11.8 dBm |  |  | met (stretch) | schematic, make iip3 (runs/iip3.md) |
| Gain with triode loads less gain with res_high_po loads of the same DC drop | reported | 4.28 dB |  |  | measured | schematic (resistor-load core against triode core) |
| IF path -3 dB frequency in test mode, RF nodes to IF pins, keeps a 100 MHz IF within 1 dB | at least 200 MHz | 280 MHz | 302 MHz | 231 MHz | met | four extracted blocks |
| Conversion gain at 1.43 GHz with the LO at 0.15 V peak per side, mixing from the idle state | at least 10 dB | 16.2 dB | 22.7 dB | 12.2 dB | met | four extracted blocks |
| Conversion gain at 1.43 GHz with the LO at 0.6 V peak per side, mixing from the idle state | at least 10 dB | 16.2 dB | 22.6 dB | 12.3 dB | met | four extracted blocks |
| Lower quad gate over VDD from the end of a 1 us supply ramp, mixing mode, LO absent | at least 0.9 | 1 | 1 | 1 | met | four extracted blocks |
<!-- end of results table -->

The plots below are made by doc/plot_datasheet.py (`make plots`) from the
committed records in runs/.

The IIP3 row comes from runs/iip3.md, which `make iip3` writes from a
two-tone run of the whole mixer on the schematic at tt. The first cut gave
-13.6 dBm there. The loads' curvature near the triode edge set that figure,
so the replica's reference drop was lowered from 0.45 to 0.42 V. The
analysis and the three attempts are in runs/iip3_attempts.md.

![Conversion gain over corners](doc/gain_corners.png)

![Gain against RF frequency](doc/gain_frequency.png)

![Model against transistors](doc/model_gain.png)

## 4. Layout

Each block is drawn in Magic by its own script, layout/NAME.tcl, from the
PDK's device generators, and `make layout` writes build/layout/NAME/NAME.mag
and .gds for all four. The drawing procedures that the scripts share are in
layout/lib/draw.tcl. The blocks measure as given in the following table
(bounding boxes of the GDS).

| Block | Size | Area |
|---|---|---|
| laimix_core | 109.9 by 44.1 um | 4848 um2 |
| laimix_replica | 122.1 by 53.9 um | 6576 um2 |
| laimix_lobuf | 99.9 by 23.8 um | 2380 um2 |
| laimix_ifbuf | 72.7 by 32.4 um | 2354 um2 |

The devices that must match are arranged as in the following table.

| Block | Group | Arrangement |
|---|---|---|
| laimix_core | sinks | XSKP and XSKN in one 48-finger diffusion, drains alternating, 24 fingers each about one centre |
| laimix_core | common-gate pair | twelve 8-finger units in ABBA order, one diffusion each |
| laimix_core | quad | two 32-finger rows sharing CSP and CSN, XM1 and XM4 (GP) on one diagonal, XM2 and XM3 (GN) on the other |
| laimix_core | loads | XLP and XLN in one 32-finger diffusion in an n-well, drains alternating |
| laimix_replica | OTA input pair, mirror | one diffusion each, ABBA about one centre, dummies at both ends |
| laimix_replica | unit sinks | one row of 7.5 / 1.8 um units about the IREF diode, dummies at both ends |
| laimix_replica | reference resistor, replica load | side by side in the same orientation |
| laimix_lobuf | the two LO phases | one cell placed twice, mirrored about the centre line, GP and GN leaving on metal3 at the same height and length |
| laimix_ifbuf | followers | XFP and XFN in one 16-finger diffusion, pairs of fingers in ABBAABBA order, dummies at both ends |
| laimix_ifbuf | follower sinks | XSFP and XSFN in one diffusion, drains alternating, dummies at both ends; the transmission gates mirrored |

Every matched row ends in a dummy on its own diffusion with all terminals on
one rail, so LVS drops it. The LO buffer's gates have no dummies, because
the two phases match by being one drawn cell. In the core, GP and GN cross between the quad rows on
metal3 as mirror images. Each block has its own configuration of kind analog
(signoff/laimix_core.toml, laimix_replica.toml, laimix_lobuf.toml and
laimix_ifbuf.toml), which judges DRC, LVS and the extraction and runs one
bench with that block extracted: s11 for the core, loops for the replica,
mixer for the LO buffer and testmode for the IF buffer. The core's layout
fault (tests/faults/quad_dummy_on_gp.patch) ties a quad dummy's gate to GP
and is caught by LVS. signoff/laimix.toml gives all four blocks their layout
keys, so every row there runs on the four extracted blocks, and only the
wires between blocks stay estimated (cells/laimix.sp).

![The four drawn blocks](doc/laimix_blocks.png)

The picture is made by doc/plot_layout.py (`make layout_plot`) from the four
GDS files. It shows the core (top left), the replica bias (top right), the
LO buffer (bottom left) and the IF buffer (bottom right) at one scale. The
spacing between them is the picture's own, because the top level is not
drawn.

## 5. Use

The first command draws the four blocks and runs the mixer bench at typical,
and the second draws them, runs the unit tests and every sign-off
configuration. Both install the Python packages that the project imports
(numpy, scipy, matplotlib, pytest) when they are missing.

```
make typical
make test
```

`signoff`, the project's sign-off command, is a tool that the project needs.
It is installed on the machine image and is not part of this repository. Its
last line is the verdict, and only SIGNOFF PASS is signed off. The
configurations are signoff/laimix.toml (every row of the specification, on
the four extracted blocks) and one for each drawn block
(signoff/laimix_core.toml, laimix_replica.toml, laimix_lobuf.toml and
laimix_ifbuf.toml), and signoff/laimix_ir.toml holds the image-reject mode
(section 6). Items that are not met stand in signoff/pending
(`make pending`), and a configuration with any of them ends SIGNOFF OPEN.

Other targets: `make layout` draws the four blocks, `make ir_typical` runs
the gain and image-rejection benches of laimix_ir at typical, `make corners` runs
every bench at every locked corner, `make crossings` runs the crossing
corners of crossings/laimix_crossings.toml outside CI, `make replay_record`
reruns the IF offset samples with and without the replay deck
(runs/replay_independence.md), `make compression` runs the input 1 dB
compression sweep at 1.43 GHz at the three locked corners
(runs/compression.md), `make datasheet_records` runs the gain and S11
sweeps of crossings/laimix_datasheet.toml at the three locked corners and
the 30 IF offset samples at ss_cold, and writes their CSV records to
runs/datasheet, `make replay` rewrites benches/replay.sp from the cells (a
generated file), `make iip3` runs the two-tone bench at tt on the schematic
and rewrites runs/iip3.md (a generated file, which the iip3 bench reads and
refuses once a cell, the deck or the measurement code has changed),
`make signoff_record` keeps the figures of the last sign-off run in
runs/signoff, `make results_table` rewrites the results tables from them,
`make fault_record` runs the model with the replica fault planted in a copy
(doc/fault_model.rst), and `make plots` and `make layout_plot` redraw the
datasheet pictures.

CI runs `.ci/run`, which installs what it uses and calls `make test`. There
signoff/laimix.toml runs six jobs at a time while the four block
configurations and then signoff/laimix_ir.toml run one after another beside
it two at a time, and each prints its wall and CPU time. CI is budgeted at
12 minutes for one simulation run, 180 core-minutes of user and system CPU
for .ci/run, and 30 minutes of wall time on 8 cores. The figures of one run,
`.ci/run` on a clean clone of commit a1363c4 with an empty HOME and nothing
else running, are given in the following table, from the time lines that it
printed. The commits after it change only the Makefile's job counts, which
were put back to those of a1363c4, comments and documents. signoff/laimix.toml and
the four block configurations ran with their blocks extracted and ended
SIGNOFF PASS, and signoff/laimix_ir.toml ended SIGNOFF OPEN with only its
pending row open.

| Part of .ci/run | Wall time | CPU, user and system |
|---|---|---|
| unit tests (pytest) | 9 s, as pytest reports it | not timed alone, inside the total |
| signoff run signoff/laimix_core.toml | 15 s | 0.4 core-minutes |
| signoff run signoff/laimix_replica.toml | 8 s | 0.2 core-minutes |
| signoff run signoff/laimix_lobuf.toml | 1 min 48 s | 2.7 core-minutes |
| signoff run signoff/laimix_ifbuf.toml | 26 s | 0.7 core-minutes |
| signoff run signoff/laimix_ir.toml, after the four above | 25 min 49 s | 47.4 core-minutes |
| signoff run signoff/laimix.toml, beside the five above | 21 min 46 s | 112.3 core-minutes |
| .ci/run in all | 28 min 39 s | 164.0 core-minutes |

This run is inside CI's budgets of 180 core-minutes and 30 minutes, but
laimix_ir took 47.4 core-minutes against the 45 that it is given (section
7). The longest single simulation run was a start-up segment of
signoff/laimix.toml (the LO-present ramp at tt), 9.8 minutes against 12.
The next clean-clone run, of commit 9e435b6, which gave laimix five jobs
instead of six, took 182.8 core-minutes (laimix_ir 51.6, laimix 126.6) and
30 minutes 50 seconds, so the job counts went back to six and two. A
further run, of commit aef0990, whose benches, cells and Makefile are those of
a1363c4, printed the same figures for every row but took 200.6
core-minutes (laimix_ir 54.1, laimix 141.5) and 33 minutes 7 seconds, and
its longest run, the same start-up segment, 12.1 minutes: the same work
cost 22 % more CPU than in the run of a1363c4, so the machine's own speed
moves these figures by more than the margins of the budget. The run of
commit 6447630, which changed only comments after aef0990, took 211.4
core-minutes (laimix_ir 55.0, laimix 150.9) and 34 minutes 32 seconds, and
that of commit 26bbf36, which changed only documents after it, 184.2
core-minutes (laimix_ir 48.5, laimix 129.8) and 30 minutes 53 seconds, its
longest run 10.7 minutes (laimix's LO-present ramp at ss_cold). The run of
commit e918e80, which changed only comments and documents after 26bbf36,
took 168.8 core-minutes (laimix_ir 46.8, laimix 116.8) and 28 minutes 50
seconds, inside 180 and 30, its longest run 10.1 minutes (the same
segment). The run
before these, of commit 994cbb4 with the benches of 17c485f, took 212.9
core-minutes and 33 minutes 20 seconds, laimix_ir 80.0 of them.

## 6. Image-reject mode (laimix_ir)

laimix_ir is a sibling top cell that rejects the image of the wanted
channel. With the LO at RF minus IF, the image of the 608 to 614 MHz band
lies 2 IF below it, at 568 to 574 MHz for a 20 MHz IF, inside the UHF
television band. The RF current of each common-gate device is split between
an I quad and a Q quad, the LO is split into four phases 90 degrees apart,
and a polyphase filter at the IF adds the two paths so that the wanted
sideband passes and the image cancels. It reuses laimix's replica bias and
LO phase chain unchanged, and laimix itself does not change. This is its
first cut: every block is a transistor-level schematic, none is drawn yet,
and the wires between blocks are estimated loads in cells/laimix_ir.sp.

```
                 IREF                          TEST LOPOL SB
                  |                              |    |   |
          +----------------+        +-------------------------------+
          | laimix_replica |        |        laimix_lobuf_iq        |
          +----------------+ LOP -->| LO amplifier, common-mode load |
            VBN VBCG VBL     LON -->| 4-stage RC polyphase, 4 phase |
                                    | amplifiers, 4 phase chains,   |
                                    | override decode               |
                                    +-------------------------------+
                                       GIP GIN           GQP GQN
                                        |                  |
RFP, RFN --> laimix_input_iq --+--> I quad --> I loads --+ OUTIP, OUTIN
             (CG halves)       +--> Q quad --> Q loads --+ OUTQP, OUTQN
                                                         |
                                  +---------------------------------+
                      SB, TEST -->|        laimix_ifpoly_iq         |--> IFP, IFN
                                  | SB switch pairs, followers,     |--> ATP, ATN
                                  | 4-stage RC polyphase, AC-coupled |
                                  | output stage, tester gates      |
                                  +---------------------------------+
```

The blocks are listed in the following table.

| Block | File | Contents |
|---|---|---|
| Split input | cells/laimix_input_iq.sp | each common-gate device of laimix_input as two 120 / 0.15 um halves with a common source and gate, the sinks of laimix_input |
| Quads | cells/laimix_quad_iq.sp | nfet_01v8_lvt switches of half the laimix width (32 / 0.15 um), two instances |
| Loads | cells/laimix_load_iq.sp | the laimix triode load at half the width (80 / 2.5 um), two instances |
| Core | cells/laimix_core_iq.sp | the three above, with estimated wire loads |
| LO buffer | cells/laimix_lobuf_iq.sp | per side a linear self-biased LO amplifier, a common-mode load on its outputs, a four-stage RC polyphase with poles at 508, 734, 1060 and 1532 MHz, four phase amplifiers, four laimix_lophase chains and the override decode |
| IF polyphase | cells/laimix_ifpoly_iq.sp | SB switch pairs in both paths, four lvt followers at 0.5 mA, a four-stage RC polyphase with poles at 16, 32, 63 and 125 MHz whose impedance doubles a stage, a PMOS pair with 3 kohm loads AC-coupled to two followers, laimix_ifbuf's transmission gates |
| Top level | cells/laimix_ir.sp | laimix_ir and the estimated loads of the wires between blocks |

The LO amplifier ahead of the LO polyphase is linear, because a harmonic
made there leaves the network in the wrong phase order and the chains turn
it into quadrature error. The LO is brought back above the chains' working
level by a phase amplifier after each polyphase output, where distortion is
alike on all four phases (doc/failures.rst, notes 23 and 24).

laimix_ir has the ports of laimix (section 2) and one more static CMOS
input, SB, in the order `VDD VSS RFP RFN LOP LON IFP IFN ATP ATN IREF TEST
LOPOL SB`. Its modes are given in the following table. The quad not under
test has both gates high, so its current flows as common mode only, and with
no LO in mixing mode every quad gate rests high.

| TEST | SB | LOPOL | I quad | Q quad | IF |
|---|---|---|---|---|---|
| 0 | 0 | x | LO, 0 degrees | LO, 90 degrees | channel above the LO (LO = RF - IF) |
| 0 | 1 | x | LO, 0 degrees | LO, 90 degrees | channel below the LO (LO = RF + IF) |
| 1 | 0 | 0 / 1 | static, LOPOL state | both gates high | I path, sign by LOPOL |
| 1 | 1 | 0 / 1 | both gates high | static, LOPOL state | Q path, sign by LOPOL |

The rows of laimix_ir are held in signoff/laimix_ir.toml, with its corners
and main function locked in signoff/laimix_ir.limits.toml. Image rejection
is read as the gain of the wanted tone over that of the image, each in its
own run at exactly the same IF, over whole IF periods at the IF pins
(benches/image.py), and tests/test_image.py checks the reading against an
ideal filter of known response. The irr bench carries the three IFs on one
LO a band and sideband, on a 20 MHz grid next to the band (600 and 620 MHz,
1400 and 1440 MHz), so the tones of the 60 and 100 MHz IFs lie outside the
bands, and the 611 MHz band's LO ends (511 and 711 MHz) are not run.
Its configuration runs the simulator at trtol 14 with KLU, and the
image-rejection decks on an even 15 ps step (doc/failures.rst, note 26).
The results below come from the laimix_ir run of the CI run of commit
a1363c4 in section 5, with every block simulated from its schematic (the
netlists listed in that run are the cells/*.sp files above). Against the
run of commit 994cbb4, on the same cells with a 10 ps step and the default
trtol, no figure moved by more than 0.2 dB, 0.3 mV, 0.02 mW or 7 ns, and
each of the yield's samples passed, failed or was refused as before.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Image-reject mixer at typical: conversion gain, 1.43 GHz RF to 20 MHz IF, SB low (`ir_function_typical`) | at least 10 dB | 23.8 dB |  |  | met on the schematic |
| Image-reject mixer: conversion gain, 1.43 GHz RF, 20 MHz IF, SB low, every corner (`ir_gain_1430`) | at least 10 dB | 23.8 dB | 31 dB | 18 dB | met on the schematic |
| Gain at 611 MHz less gain at 1.43 GHz, 20 MHz IF, SB low (`ir_gain_flatness`) | -3 to 3 dB | 0.342 dB | 1.28 dB | 0.257 dB | met on the schematic |
| Image rejection, worse of the 611 MHz and 1.43 GHz bands at 20, 60 and 100 MHz IF, SB low (`ir_irr`) | at least 30 dB | 33.5 dB | 31.3 dB | 31.3 dB | met on the schematic |
| Image rejection as ir_irr with SB high and the LO at RF + IF (`ir_irr_sb`) | at least 30 dB | 34.8 dB | 32.6 dB | 32.6 dB | met on the schematic |
| Share of 30 mismatch samples with image rejection of at least 25 dB, 1.43 GHz, 20 MHz IF (`ir_irr_yield`) | at least 0.93  |  | 0.71 (20 of the 28 samples that settled) |  | open, signoff/pending |
| S11 over the three bands in test mode, worst of every TEST, SB and LOPOL state (`ir_s11`) | at most -8 dB | -19 dB | -15.4 dB | -20.3 dB | met on the schematic |
| Supply power while mixing, 1.43 GHz, 0.3 V LO (`ir_power`) | at most 28 mW | 25.3 mW |  |  | met on the schematic |
| Conversion gain at 1.43 GHz, the lesser with the LO at 0.15 and 0.6 V peak per side (`ir_lorange`) | at least 10 dB | 23.7 dB | 31 dB | 17.9 dB | met on the schematic |
| Least Vds - Vdsat over sinks, common-gate halves and conducting switches, every state (`ir_headroom`) | at least 50 mV |  | 226 mV |  | met on the schematic |
| IF output DC offset in test mode, the worse LOPOL and SB state, mean plus and minus 3 sigma (`ir_offset`) | -25 to 25 mV |  | -8.1 to 9.3 mV |  | met on the schematic |
| Bias, LO bias and core nets within 1 % of final after a supply ramp, LO present and absent (`ir_startup`) | at most 10 us | 0.89 us | 1.03 us | 0.939 us | met on the schematic |
| Phase of the 20 MHz test-mode gain, LOPOL high against low, the SB state farther from 180 (`ir_lopol_flip`) | 170 to 190 deg | 180 deg | 180 deg | 180 deg | met on the schematic |
| Least LO peak amplitude at a phase chain's input, 0.15 V peak per side, 508 to 1532 MHz (`ir_lo_drive`) | at least 150 mV | 258 mV | 182 mV | 235 mV | met on the schematic |

Rows that are not met stand in signoff/pending with their best figures.
`make ir_typical` runs the gain and image-rejection benches at typical.

## 7. Open items

What is not met or not built yet stands in signoff/pending, which CI prints.
Every row of the specification is built and met on laimix, the stretch rows
included. The open items are those of the image-reject mode's first cut:

- ir_irr_yield: at ss_cold 20 of the 28 mismatch samples that settled
  reach 25 dB of image rejection, against a share of 0.93, and two samples
  were refused by the bench's settling test, so the row is not measured in
  full either. Run to 250 ns and read over two IF periods in scratch runs
  on the schematic, the two refused samples reach 27.2 and 31.3 dB, 22 of
  30 in all (0.73), and the bench's own readings lie within 0.8 dB of
  those, each on the same side of 25 dB (doc/failures.rst, note 28). The
  common-gate halves' threshold mismatch moves each path's DC current by
  about 2 %, and the half-width triode loads, about 90 mV from saturation
  at ss_cold with one VBL for both paths, turn that into path gains up to
  1.4 dB apart, against the plan's 0.25 dB. Two attempts are recorded
  (doc/failures.rst, note 27, and signoff/pending): a resistive tie of the
  four outputs, and a loop that steers the I and Q halves' gates until
  both paths carry the same current. The loop brought every sample that
  settled above 32.8 dB in a scratch run on the schematic, but it was not
  committed: the settling test refused 8 of 30 samples, and the nominal
  image rejection of the 611 MHz band at ss_cold fell to 30.1 dB, 0.1 dB
  from its row's limit.
- The CI budget: signoff/laimix_ir.toml took 46.8 to 55.0 core-minutes in
  the six clean-clone CI runs of section 5 from commit a1363c4 on, all on
  the schematic with the drawn replica, against the 45 that it is given,
  and 49.7 alone, eight jobs at a time with nothing else running, in a
  scratch run of commit 26b907e. Three attempts are recorded: the trtol,
  solver, step and window savings of doc/failures.rst, note 26, which took
  it from 80 core-minutes; the job split of section 5; and note 28, which
  found no coarser step, shorter window or shared run that keeps the
  figures, since the step is set by the LO chains' edges and the windows
  by the circuit's own settling. The budget stays open in signoff/pending
  with 46.8 as its best figure. Priced on extracted blocks, which took
  61 % longer a time point in laimix (section 10 of the plan), laimix_ir
  would take about 76 core-minutes, an estimate that was not run.
- None of laimix_ir's blocks is drawn yet.

## 8. Documents

- doc/datasheet.rst: the datasheet.
- doc/design_review.rst: the plan's review findings and what covers each.
- doc/failures.rst: design failures met, with cause and fix.
- tests/test_image.py and tests/decks/ideal_image_reject.sp: the image-rejection reading against an ideal filter of known response.
- runs/crossings: the crossing runs, one record a corner and bench, on the four extracted blocks.
- runs/compression.md: the input 1 dB compression point at 1.43 GHz at the three locked corners, on transistors.
- runs/replay_independence.md: IF offset samples with and without the replay deck.
- runs/iip3.md: the two-tone IIP3 record at tt, with the fingerprint of the files it depends on.
- runs/signoff: every figure and row of the sign-off run that the datasheet quotes.
- runs/iip3_attempts.md: where the IM3 comes from, and the three recorded attempts on the IIP3 row.
- runs/datasheet: gain and S11 against frequency per corner and the IF offset samples, each record headed by its commit, corner and netlists.
