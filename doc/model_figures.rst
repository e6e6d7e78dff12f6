The model's inputs and figures are given in the following table, from the
model bench in the same sign-off run (commit 341752a, runs/signoff/figures.csv).
The 1000-sample rows are the model's estimate at each corner. The 30
transistor samples at ss_cold (runs/datasheet/offset_ss_cold.csv) read
-16.1 to 16.0 mV of offset at 3 sigma (sigma 5.35 mV) and a least predicted gain of 22.7 dB,
with every sample above 9 dB. This table is written by doc/results_table.py.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - transistor gain at 1.43 GHz (dB)
     - 16.21
     - 22.64
     - 12.31
   * - model gain, direct (dB)
     - 16.64
     - 23.74
     - 12.49
   * - model gain, from test mode (dB)
     - 16.62
     - 23.44
     - 12.71
   * - g_m + g_mb + g_ds of the CG device (mS)
     - 24.14
     - 29.40
     - 20.83
   * - load g_ds (mS)
     - 1.694
     - 0.863
     - 2.411
   * - g_ds,D with the stack (mS)
     - 1.912
     - 1.003
     - 2.707
   * - follower gain A_SF
     - 0.884
     - 0.864
     - 0.893
   * - Delta (ps)
     - 100.1
     - 103.2
     - 86.8
   * - sinc(pi Delta f_LO) (dB)
     - -0.29
     - -0.30
     - -0.22
   * - input roll-off at 1.43 GHz (dB)
     - -0.11
     - -0.11
     - -0.12
   * - model loss at 100 MHz IF (dB)
     - 0.43
     - 0.36
     - 0.64
   * - SSB noise figure from .noise (dB)
     - 10.3
     - 9.9
     - 10.8
   * - noise figure by the paper's eq. 31 (dB)
     - 7.4
     - 6.5
     - 8.0
   * - gamma of a switch
     - 1.66
     - 1.47
     - 1.80
   * - 1000-sample offset, mean - 3 sigma (mV)
     - -10.7
     - -15.3
     - -9.7
   * - 1000-sample offset, mean + 3 sigma (mV)
     - 10.7
     - 15.4
     - 9.7
   * - 1000-sample offset sigma (mV)
     - 3.57
     - 5.13
     - 3.24
   * - 1000-sample least predicted gain (dB)
     - 16.70
     - 23.48
     - 12.81
   * - 1000-sample share of predicted gain >= 9 dB
     - 1.000
     - 1.000
     - 1.000
