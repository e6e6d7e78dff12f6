# IF offset with and without the replay

Written by make replay_record (laimix_core, extracted by Magic; laimix_replica, extracted by Magic; laimix_lobuf, extracted by Magic; laimix_ifbuf, extracted by Magic, ss_cold, 30 mismatch samples).
The test-mode bench runs the mixer deck first and its replay devices in a
companion deck, so the mixer draws the same in both runs. The replay devices
carry their own draws, which only the replay figures (delta_ps,
switching_factor_db, predicted_gain_db) see.

Samples that differ: 0 of 30.

| sample | with replay (mV) | without replay (mV) |
|---:|---:|---:|
| 1 | 6.38573 | 6.38573 |
| 2 | 2.99837 | 2.99837 |
| 3 | -3.79404 | -3.79404 |
| 4 | -7.11671 | -7.11671 |
| 5 | 12.3747 | 12.3747 |
| 6 | -4.31084 | -4.31084 |
| 7 | 1.61815 | 1.61815 |
| 8 | -2.14799 | -2.14799 |
| 9 | -5.95225 | -5.95225 |
| 10 | -2.63083 | -2.63083 |
| 11 | 3.78038 | 3.78038 |
| 12 | -6.63439 | -6.63439 |
| 13 | 5.33283 | 5.33283 |
| 14 | -8.45099 | -8.45099 |
| 15 | 2.81077 | 2.81077 |
| 16 | -9.71875 | -9.71875 |
| 17 | 4.21774 | 4.21774 |
| 18 | 1.77063 | 1.77063 |
| 19 | -1.08047 | -1.08047 |
| 20 | 2.1355 | 2.1355 |
| 21 | -1.46892 | -1.46892 |
| 22 | 7.47794 | 7.47794 |
| 23 | -3.00257 | -3.00257 |
| 24 | 5.79033 | 5.79033 |
| 25 | -2.85809 | -2.85809 |
| 26 | -0.320317 | -0.320317 |
| 27 | -3.62438 | -3.62438 |
| 28 | 7.25404 | 7.25404 |
| 29 | -4.74728 | -4.74728 |
| 30 | 3.06011 | 3.06011 |
