The model's inputs and figures are given in the following table, from the
model bench in the same sign-off run (commit 7cf72f7, runs/signoff/figures.csv).
The 1000-sample rows are the model's estimate at each corner. The 30
transistor samples at ss_cold (runs/datasheet/offset_ss_cold.csv) read
-17.0 to 14.2 mV of offset at 3 sigma and a least predicted gain of 22.6 dB,
with every sample above 9 dB. This table is written by doc/results_table.py.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - transistor gain at 1.43 GHz (dB)
     - 16.29
     - 22.88
     - 12.37
   * - model gain, direct (dB)
     - 16.70
     - 23.73
     - 12.55
   * - model gain, from test mode (dB)
     - 16.68
     - 23.43
     - 12.78
   * - g_m + g_mb + g_ds of the CG device (mS)
     - 24.14
     - 29.35
     - 20.86
   * - load g_ds (mS)
     - 1.694
     - 0.882
     - 2.406
   * - g_ds,D with the stack (mS)
     - 1.912
     - 1.022
     - 2.702
   * - follower gain A_SF
     - 0.884
     - 0.865
     - 0.893
   * - Delta (ps)
     - 88.0
     - 69.9
     - 79.3
   * - sinc(pi Delta f_LO) (dB)
     - -0.22
     - -0.14
     - -0.18
   * - input roll-off at 1.43 GHz (dB)
     - -0.11
     - -0.11
     - -0.12
   * - model loss at 100 MHz IF (dB)
     - 0.42
     - 0.35
     - 0.63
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
     - -9.4
     - -12.3
     - -9.0
   * - 1000-sample offset, mean + 3 sigma (mV)
     - 8.9
     - 11.8
     - 8.5
   * - 1000-sample least predicted gain (dB)
     - 16.77
     - 23.47
     - 12.87
   * - 1000-sample share of predicted gain >= 9 dB
     - 1.000
     - 1.000
     - 1.000
