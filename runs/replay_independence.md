# IF offset with and without the replay

Written by make replay_record (laimix_core, extracted by Magic; laimix_replica; laimix_lobuf; laimix_ifbuf, ss_cold, 30 mismatch samples).
The test-mode bench runs the mixer deck first and its replay devices in a
companion deck, so the mixer draws the same in both runs. The replay devices
carry their own draws, which only the replay figures (delta_ps,
switching_factor_db, predicted_gain_db) see.

Samples that differ: 0 of 30.

| sample | with replay (mV) | without replay (mV) |
|---:|---:|---:|
| 1 | -10.0952 | -10.0952 |
| 2 | -7.33064 | -7.33064 |
| 3 | -2.24157 | -2.24157 |
| 4 | 4.85618 | 4.85618 |
| 5 | -4.50952 | -4.50952 |
| 6 | 5.61994 | 5.61994 |
| 7 | -6.11539 | -6.11539 |
| 8 | -4.0109 | -4.0109 |
| 9 | 7.49259 | 7.49259 |
| 10 | -5.25396 | -5.25396 |
| 11 | -5.58159 | -5.58159 |
| 12 | -4.11079 | -4.11079 |
| 13 | -3.39692 | -3.39692 |
| 14 | -7.68273 | -7.68273 |
| 15 | 2.15047 | 2.15047 |
| 16 | -10.229 | -10.229 |
| 17 | 1.86526 | 1.86526 |
| 18 | -9.84175 | -9.84175 |
| 19 | -5.07044 | -5.07044 |
| 20 | 3.37162 | 3.37162 |
| 21 | -6.43308 | -6.43308 |
| 22 | 0.354753 | 0.354753 |
| 23 | 9.74512 | 9.74512 |
| 24 | -7.12204 | -7.12204 |
| 25 | -4.03099 | -4.03099 |
| 26 | 6.59261 | 6.59261 |
| 27 | -5.04459 | -5.04459 |
| 28 | 8.59676 | 8.59676 |
| 29 | 6.64838 | 6.64838 |
| 30 | 5.5346 | 5.5346 |
