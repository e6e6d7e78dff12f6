Every row of the specification and every project row is given in the following
table, from ``signoff run signoff/laimix.toml`` at commit 341752a
(runs/signoff/rows.csv). Transistor rows run on the four extracted blocks, with
only the wires between blocks estimated, and model rows compare the model with
those transistors. A mismatch row gives the mean less and plus 3 sigma, or the
share of passing samples, of 30 samples at ss_cold. This table is written by
doc/results_table.py.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 10 18

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Status
     - Source
   * - Whole mixer at typical: conversion gain, 1.43 GHz RF to 20 MHz IF
     - at least 10 dB
     - 16.2 dB
     -
     -
     - met
     - four extracted blocks
   * - Conversion gain, 1.43 GHz RF, 20 MHz IF, every corner (extracted core)
     - at least 10 dB
     - 16.2 dB
     - 22.6 dB
     - 12.3 dB
     - met
     - four extracted blocks
   * - Gain at 611 MHz less gain at 1.43 GHz, 20 MHz IF (extracted core)
     - -3 to 3 dB
     - 0.63 dB
     - 1.37 dB
     - 0.535 dB
     - met
     - four extracted blocks
   * - S11, worst over the three WMTS bands and both static quad states (extracted core)
     - at most -8 dB
     - -17.6 dB
     - -15 dB
     - -18.2 dB
     - met
     - four extracted blocks
   * - Supply power while mixing at 1.43 GHz
     - at most 28 mW
     - 12.7 mW
     -
     -
     - met
     - four extracted blocks
   * - Phase of the 20 MHz test-mode gain, LOPOL high against LOPOL low
     - 170 to 190 deg
     - 180 deg
     - 180 deg
     - 180 deg
     - met
     - four extracted blocks
   * - Share of 30 mismatch samples whose test-mode gain times the switching factor reaches 9 dB (28 of 30)
     - at least 0.93
     -
     - 1
     -
     - met
     - four extracted blocks
   * - IF output DC offset, the worse LOPOL state, mean plus and minus 3 sigma, no trim
     - -25 to 25 mV
     -
     - -16.1 to 16 mV
     -
     - met
     - four extracted blocks
   * - Least Vds - Vdsat over sinks, common-gate devices and conducting switches
     - at least 50 mV
     -
     - 223 mV
     -
     - met
     - four extracted blocks
   * - Phase margin of the replica-bias loop with the load gates as its load
     - at least 45 deg
     - 78 deg
     - 64.6 deg
     - 84.3 deg
     - met
     - four extracted blocks
   * - Phase margin of the self-biased LO input stage
     - at least 45 deg
     - 92.2 deg
     - 89.2 deg
     - 95 deg
     - met
     - four extracted blocks
   * - Replica bias and LO input bias within 1 % of final after a supply ramp
     - at most 10 us
     - 0.78 us
     - 0.729 us
     - 0.917 us
     - met
     - four extracted blocks
   * - Model gain from operating points less transistor gain, 1.43 GHz
     - -1.5 to 1.5 dB
     - 0.424 dB
     - 1.11 dB
     - 0.182 dB
     - met
     - model
   * - Gain predicted from test mode less transistor gain, 1.43 GHz
     - -1.5 to 1.5 dB
     - 0.404 dB
     - 0.805 dB
     - 0.409 dB
     - met
     - model
   * - SSB noise figure, model estimate from .noise with the quad static
     - at most 14 dB
     - 10.3 dB
     -
     -
     - met (stretch)
     - model
   * - Two-tone IIP3 on the schematic, recorded by make iip3
     - at least -12 dBm
     - -11.8 dBm
     -
     -
     - met (stretch)
     - schematic, make iip3 (runs/iip3.md)
   * - Gain with triode loads less gain with res_high_po loads of the same DC drop
     - reported
     - 4.28 dB
     -
     -
     - measured
     - schematic (resistor-load core against triode core)
   * - IF path -3 dB frequency in test mode, RF nodes to IF pins, keeps a 100 MHz IF within 1 dB
     - at least 200 MHz
     - 280 MHz
     - 302 MHz
     - 231 MHz
     - met
     - four extracted blocks
   * - Conversion gain at 1.43 GHz with the LO at 0.15 V peak per side, mixing from the idle state
     - at least 10 dB
     - 16.2 dB
     - 22.7 dB
     - 12.2 dB
     - met
     - four extracted blocks
   * - Conversion gain at 1.43 GHz with the LO at 0.6 V peak per side, mixing from the idle state
     - at least 10 dB
     - 16.2 dB
     - 22.6 dB
     - 12.3 dB
     - met
     - four extracted blocks
   * - Lower quad gate over VDD from the end of a 1 us supply ramp, mixing mode, LO absent
     - at least 0.9
     - 1
     - 1
     - 1
     - met
     - four extracted blocks
