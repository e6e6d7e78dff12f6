laimix datasheet
================

1. Description
--------------

laimix is the receive mixer of a wearable-telemetry radio on SKY130. It is a
MOSFET-only double-balanced Gilbert cell that converts the WMTS bands (608 to
614, 1395 to 1400 and 1427 to 1432 MHz) to an IF of 20 to 100 MHz. A
common-gate NMOS pair presents 50 ohm per side to the differential RF input
and turns the RF voltage into a current. An NMOS quad commutates that current
at the LO rate into PMOS loads that are biased in triode, close to the
saturation edge, by a replica loop that holds their drop at that of a
res_high_po reference (0.42 V at tt). The triode loads give about 4.3 dB
more gain than res_high_po loads of the same DC drop at tt (stretch row
triode_advantage, schematic, sign-off run of section 4). A limiting LO buffer turns the LO
sine into make-before-break gate drive, and source followers drive the next
IF stage. A static test mode holds the quad in either state so that a
production tester can check the gain with a 20 MHz tone and no LO.

Every block is built from the PDK's transistors, resistors and capacitors.
All four blocks (core, replica bias, LO buffer and IF buffer) are drawn and
extracted, and only the wires between them are estimated.

2. Ports
--------

The top cell ``laimix`` has the ports given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, ground
   * - RFP, RFN
     - in
     - RF, 50 ohm per side, DC about 0.44 V, AC-coupled on the board
   * - LOP, LON
     - in
     - LO sine at RF minus IF, 0.3 V peak per side from 50 ohm (0.15 to
       0.6 V), AC-coupled on chip
   * - IFP, IFN
     - out
     - IF to the next stage, 1 pF per side, DC 0.36 V (ss_cold) to 0.92 V
       (ff_hot), 0.63 V at tt (idle bench, four extracted blocks, sign-off
       run at commit 341752a, runs/signoff)
   * - ATP, ATN
     - out
     - analog test pins, driven only when TEST = 1, for a tester input of
       2 pF and 1 Mohm per pin
   * - IREF
     - in
     - 100 uA reference current into a diode-connected NMOS
   * - TEST, LOPOL
     - in
     - static CMOS inputs (section 5)

3. Operating conditions
-----------------------

The design is held to the conditions given in the following table. The
three locked corners are simulated by every bench. Six crossing corners
(fast transistors with high resistors and cold, slow transistors with low
resistors and hot, and others) were run outside CI by ``make crossings``
on the final circuits with all four blocks extracted, and are kept in
runs/crossings. Every row run there is met. The least conversion gain at
1.43 GHz is 11.7 dB, at ff_hot_lowv (fast transistors, 1.62 V, 85 C, low
resistors), without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 14 14 10 10 14

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors, capacitors
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.62 V
     - -40 C
     - high
   * - ff_hot
     - fast
     - 1.98 V
     - 85 C
     - low

The bench fixture drives the RF pins from 50 ohm per side through 100 pF
board capacitors and the LO pins from 50 ohm per side, loads IFP and IFN
with 1 pF and the tester pins with 2 pF and 1 Mohm, and supplies IREF.

4. Results
----------

.. include:: results.rst

The input 1 dB compression point at 1.43 GHz, in available power from the
matched source, is -12.1 dBm at tt, -20.5 dBm at ss_cold and -10.3 dBm at
ff_hot (transistors, all four blocks extracted, no mismatch, runs/compression.md
from ``make compression``). The worst corner, ss_cold, sets the datasheet
figure of -20.5 dBm, because its gain is highest there. At tt and ss_cold
the gain first rises, by 1.0 and 1.1 dB, before it compresses, and at
ff_hot it only falls.

5. Test mode
------------

TEST and LOPOL are static. With TEST high the override muxes of the LO
buffer hold the quad gates at the rails, whatever the LO chain does, and
transmission gates connect IFP and IFN to ATP and ATN. The states are given
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 8 8 8 22 10

   * - TEST
     - LOPOL
     - GP
     - GN
     - Quad
     - IF sign
   * - 0
     - x
     - LO
     - LO, inverted
     - commutating
     - mixing
   * - 0
     - x
     - VDD
     - VDD
     - all on (no LO)
     - none
   * - 1
     - 0
     - VDD
     - VSS
     - XM1, XM4 on
     - \+
   * - 1
     - 1
     - VSS
     - VDD
     - XM2, XM3 on
     - \-

A tester checks the gain as follows. With TEST high and LOPOL low, it
applies a 20 MHz tone of a few mV at RFP and RFN (differential, from 50 ohm)
and reads ATP - ATN against RFP - RFN. It repeats this with LOPOL high and
checks that the sign flips (phase 170 to 190 degrees). The worse of the two
magnitudes, times the switching factor (2/pi) sinc(pi Delta f_LO), predicts
the mixing gain at 1.43 GHz within the agreement row of section 4, and the
row testmode_yield holds this prediction above 9 dB in at least 28 of 30
mismatch samples at ss_cold. The DC difference ATP - ATN with no tone is the
IF offset. The test-mode IF path keeps its pole above 200 MHz at every
corner, so a tester can also sweep the tone up to 100 MHz.

With TEST low and no LO the buffer rests with both quad gates high. The
input then stays biased and matched, and both gates are never low together
from the end of a 1 us supply ramp on (project row idle_gates). After a 20 ns
ramp both gates are still low at the end of the ramp and rise shortly after.

6. LO range and start-up
------------------------

The LO buffer mixes with make-before-break gate drive for an LO from 0.15 to
0.6 V peak per side at every corner. The project rows gain_lo150 and
gain_lo600 hold the conversion gain at 1.43 GHz above 10 dB at both ends,
mixing from the idle state. The buffer's input inverters are self-biased
through a 20 kohm res_high_po feedback resistor, and the loop
lo_bias_stability holds their phase margin above 45 degrees.

After a supply ramp the replica loop pulls VBL down until the replica load
carries its sink current, then settles with the phase margin of row
replica_stability. The start-up row reads the bias nets, the RF nodes, the
common sources and the IF common mode, each averaged over 16 LO periods,
with the LO absent, present, removed and returned, and takes the worst
settling time to 1 %.

7. Model
--------

The model (model/mixer.py and model/mismatch.py) follows "A Simplified
Design Methodology for MOSFET-Only Wideband Mixer" (Ortigueira, Bastos,
Oliveira, Oliveira, Goes), section II. The model bench (benches/model_bench.py)
runs at every corner on the configured netlist. It reads the operating
point of the mixer in test mode by net name, replays it on bare kit devices
of the same sizes, and takes from them g_m + g_mb + g_ds of the CG device,
the load g_ds, the switch's g_m, g_mb and g_ds, I_SS, the switch overdrive
and the follower gain A_SF. Delta comes from the switch currents of a
mixing transient at 1.43 GHz, and the input roll-off from an AC run with the
IF nodes shorted (CG drain current per pin volt at 1.43 GHz over that at
20 MHz).

The direct gain is (2/pi)(g_m + g_mb + g_ds,CG)/g_ds,D times A_SF,
sinc(pi Delta f_LO) and the roll-off. Here g_ds,D is the load in parallel
with the output conductance of the CG and switch stack, g_ds,CG (g_load +
g_ds,sw)/(g_m + g_mb + g_ds)_sw, because the conducting switch raises its
source impedance with the load on its drain. The predicted gain is the
test-mode gain at the tester pins times the switching factor and the
roll-off. Both are held against the transistor gain at 1.43 GHz of the same
netlist (rows model_direct and model_predicted). Both read high, by 0.2 to
1.1 dB (all four blocks extracted, sign-off run of section 4). Most
of that comes from the source followers. In a copy of the
model bench's mixing deck that also wrote the core's IF nodes (tt, extracted
core, first-cut 0.45 V drop, run outside CI), the followers passed 0.836 of
the IF while mixing against 0.882 small-signal, because the core's IF nodes
also carry LO harmonics.

The SSB noise figure is taken from .noise runs with the quad static, at 20
MHz and at 1.43 GHz, grouped by block (source resistors, CG devices and
sinks, switches, loads, IF buffer and bias). The RF-band noise of the source
and of the input stage is folded by the power of the commutating waveform,
1 - (4/3) Delta f_LO, the switch noise is 4 k T gamma (4/pi)(I_SS/V_LO) per
pair through the load, with gamma read from a replayed switch, and the
reference is the source noise of the signal band alone, so that an ideal
commutating mixer reads 3.9 dB. The bench checks that a kit poly resistor
gives its 4kTR. ngspice has no periodic noise analysis, so this figure is
an estimate.

The yield estimate draws the thresholds of the sinks, CG devices, switches,
loads, followers and follower sinks 1000 times with the kit's matching
constants (sigma A_VT / sqrt(W L)) and carries them into the IF offset and
the worse-state test-mode gain through first-order sensitivities from the
operating point, taking the worse of the two LOPOL states as the samples do.
It is printed beside the 30 transistor samples of
runs/datasheet/offset_ss_cold.csv. At ss_cold it reads an offset sigma of
5.13 mV against the samples' 5.35 mV, 4 % narrower (model bench, sign-off
run of section 4, all four blocks extracted). The replica's OTA and the
sinks' mirror move both sides together, so they add no differential offset
and are left out. It is a check of the budget, not a substitute for the 30
samples that the rows use.

The SSB noise figure of 10.3 dB at tt (model bench, sign-off run of section
4) meets the stretch limit of 14 dB. The
closed form of the paper's eq. 31 reads 7.4 dB from the same operating
point, because its reference holds the source noise folded from every LO
harmonic, which the SSB figure counts as noise.

.. include:: model_figures.rst

8. Faults
---------

The planted faults are patches that signoff applies to a copy of the
project. Each must turn a passing row into a failing one. They are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 40 14

   * - Patch
     - Slip
     - Fails
   * - tests/faults/swapped_mux_select.patch
     - the GN override mux takes TESTB where TEST belongs, in the schematic
       and the layout
     - testmode_yield
   * - tests/faults/replica_quarter_load.patch
     - the replica load is drawn at a quarter of a core load, not an eighth,
       in the schematic and the layout
     - headroom
   * - tests/faults/quad_dummy_on_gp.patch
     - a quad dummy's gate is tied to GP in the layout
     - lvs (laimix_core)

.. include:: fault_model.rst

9. Curves
---------

The plots below are drawn by doc/plot_datasheet.py (``make plots``) from
committed records. Each title names its corners, its netlist and its run.
The gain and S11 sweeps and the offset samples come from ``make
datasheet_records`` (runs/datasheet), the model plots and the corner gains
from the sign-off run of section 4 (runs/signoff). The crossing corners in
the corner-gain plot come from ``make crossings`` (runs/crossings), which
was rerun on the final circuits with all four blocks extracted.

.. image:: gain_frequency.png

.. image:: s11_frequency.png

.. image:: if_sweep.png

.. image:: offset_samples.png

.. image:: model_gain.png

.. image:: gain_corners.png

10. Layout
----------

Each block is drawn in Magic by its own script (layout/NAME.tcl) from the
PDK's device generators. The blocks measure as given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 24 14

   * - Block
     - Size
     - Area
   * - laimix_core
     - 109.9 by 44.1 um
     - 4848 um2
   * - laimix_replica
     - 122.1 by 53.9 um
     - 6576 um2
   * - laimix_lobuf
     - 99.9 by 23.8 um
     - 2380 um2
   * - laimix_ifbuf
     - 72.7 by 32.4 um
     - 2354 um2

In the core the sinks share one diffusion with alternating drains, the CG
pair is twelve 8-finger units in ABBA order, the quad is two rows with each
gate phase on a diagonal, and the loads share one diffusion in an n-well. In
the replica bias the OTA pair and its mirror are ABBA rows, the unit sinks
lie in one row about the IREF diode, and the reference resistor lies beside
the replica load in the same orientation. The LO buffer's two phases are one
cell placed twice, mirrored about the centre line, so GP and GN leave at the
same height and length. The IF buffer's followers are ABBA pairs on one
diffusion, with their sinks interleaved on another. Every matched row ends in
a dummy. Each block's configuration (signoff/NAME.toml) judges DRC, LVS and
the extraction and runs one bench on that block extracted.

.. image:: laimix_blocks.png

The picture shows the core (top left), the replica bias (top right), the LO
buffer (bottom left) and the IF buffer (bottom right) at one scale, drawn by
doc/plot_layout.py (``make layout_plot``).
