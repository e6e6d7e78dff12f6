# Crossing ff_cold_reshigh_lowv, bench testmode

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica; laimix_lobuf; laimix_ifbuf.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase of the 20 MHz test-mode gain, LOPOL high against LOPOL low | at least 170, at most 190 | 180 | deg | ff_cold_reshigh_lowv | 180 | 180 | met on the schematic |
| Share of 30 mismatch samples whose test-mode gain times the switching factor reaches 9 dB (28 of 30) | at least 0.93 | 1 |  | ff_cold_reshigh_lowv, mean of 30 samples | 1 | 1 | met on the schematic |
| IF output DC offset, the worse LOPOL state, mean plus and minus 3 sigma, no trim | at least -25, at most 25 | -17.929 | mV | ff_cold_reshigh_lowv, 3sigma of 30 samples | -17.929 | 15.027 | met on the schematic |
| IF path -3 dB frequency in test mode, RF nodes to IF pins, keeps a 100 MHz IF within 1 dB | at least 200 | 333.71 | MHz | ff_cold_reshigh_lowv | 333.71 | 333.71 | met on the schematic |

```
testmode ff_cold_reshigh_lowv: lopol_phase_deg=180
 gain_lopol0_db=27.053
 gain_lopol1_db=27.053
 testmode_gain_db=27.053
 offset_lopol0_mv=-8.0725e-09
 offset_lopol1_mv=1.4214e-09
 offset_worst_mv=-8.0725e-09
 if_node_pole_mhz=481
 if_pole_mhz=333.71
 if_droop_100_db=-0.29588
 delta_ps=68.278
 both_off_ps=0
 switching_factor_db=-4.0552
 predicted_gain_db=22.997
 predicted_ok=1
testmode ff_cold_reshigh_lowv mismatch: lopol_phase_deg=180..180(sigma 0.00126)
 gain_lopol0_db=26.22..28.269(sigma 0.421)
 gain_lopol1_db=26.208..28.271(sigma 0.422)
 testmode_gain_db=26.208..28.269(sigma 0.422)
 offset_lopol0_mv=-9.6567..9.248(sigma 4.96)
 offset_lopol1_mv=-7.1223..5.3902(sigma 3.65)
 offset_worst_mv=-9.6567..9.248(sigma 5.49)
 if_node_pole_mhz=438.64..505.38(sigma 14.1)
 if_pole_mhz=317.05..341.9(sigma 5.42)
 if_droop_100_db=-0.32777..-0.28252(sigma 0.0097)
 delta_ps=52.934..70.833(sigma 3.89)
 both_off_ps=0
 switching_factor_db=-4.0654..-4.0021(sigma 0.0138)
 predicted_gain_db=22.148..24.227(sigma 0.422)
 predicted_ok=1
```
