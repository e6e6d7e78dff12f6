# IF offset with and without the replay

Written by make replay_record (Schematic of laimix_core, laimix_replica, laimix_lobuf, laimix_ifbuf, ss_cold, 30 mismatch samples).
The test-mode bench runs the mixer deck first and its replay devices in a
companion deck, so the mixer draws the same in both runs. The replay devices
carry their own draws, which only the replay figures (delta_ps,
switching_factor_db, predicted_gain_db) see.

Samples that differ: 0 of 30.

| sample | with replay (mV) | without replay (mV) |
|---:|---:|---:|
| 1 | 8.69131 | 8.69131 |
| 2 | -5.18567 | -5.18567 |
| 3 | 3.23143 | 3.23143 |
| 4 | -4.79737 | -4.79737 |
| 5 | -5.9136 | -5.9136 |
| 6 | -7.77595 | -7.77595 |
| 7 | -7.13849 | -7.13849 |
| 8 | -3.70396 | -3.70396 |
| 9 | 6.67931 | 6.67931 |
| 10 | 1.42289 | 1.42289 |
| 11 | 5.66429 | 5.66429 |
| 12 | 2.76402 | 2.76402 |
| 13 | 3.44889 | 3.44889 |
| 14 | -2.53962 | -2.53962 |
| 15 | 7.11413 | 7.11413 |
| 16 | 1.92094 | 1.92094 |
| 17 | -3.7567 | -3.7567 |
| 18 | 3.25645 | 3.25645 |
| 19 | 4.57264 | 4.57264 |
| 20 | 1.70992 | 1.70992 |
| 21 | -9.23267 | -9.23267 |
| 22 | -9.22371 | -9.22371 |
| 23 | -5.67504 | -5.67504 |
| 24 | -8.76369 | -8.76369 |
| 25 | 3.48187 | 3.48187 |
| 26 | 6.36771 | 6.36771 |
| 27 | 3.37742 | 3.37742 |
| 28 | -3.10913 | -3.10913 |
| 29 | 3.04969 | 3.04969 |
| 30 | 9.53473 | 9.53473 |
