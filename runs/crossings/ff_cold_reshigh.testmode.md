# Crossing ff_cold_reshigh, bench testmode

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica; laimix_lobuf; laimix_ifbuf.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase of the 20 MHz test-mode gain, LOPOL high against LOPOL low | at least 170, at most 190 | 180 | deg | ff_cold_reshigh | 180 | 180 | met on the schematic |
| Share of 30 mismatch samples whose test-mode gain times the switching factor reaches 9 dB (28 of 30) | at least 0.93 | 1 |  | ff_cold_reshigh, mean of 30 samples | 1 | 1 | met on the schematic |
| IF output DC offset, the worse LOPOL state, mean plus and minus 3 sigma, no trim | at least -25, at most 25 | -18.152 | mV | ff_cold_reshigh, 3sigma of 30 samples | -18.152 | 15.224 | met on the schematic |
| IF path -3 dB frequency in test mode, RF nodes to IF pins, keeps a 100 MHz IF within 1 dB | at least 200 | 322.34 | MHz | ff_cold_reshigh | 322.34 | 322.34 | met on the schematic |

```
testmode ff_cold_reshigh: lopol_phase_deg=180
 gain_lopol0_db=28.576
 gain_lopol1_db=28.576
 testmode_gain_db=28.576
 offset_lopol0_mv=2.8894e-09
 offset_lopol1_mv=-9.556e-09
 offset_worst_mv=-9.556e-09
 if_node_pole_mhz=452.49
 if_pole_mhz=322.34
 if_droop_100_db=-0.31752
 delta_ps=73.617
 both_off_ps=0
 switching_factor_db=-4.0769
 predicted_gain_db=24.499
 predicted_ok=1
testmode ff_cold_reshigh mismatch: lopol_phase_deg=180..180(sigma 0.00126)
 gain_lopol0_db=27.642..29.951(sigma 0.472)
 gain_lopol1_db=27.634..29.953(sigma 0.471)
 testmode_gain_db=27.634..29.951(sigma 0.472)
 offset_lopol0_mv=-9.8269..9.4119(sigma 5.02)
 offset_lopol1_mv=-7.2227..5.5028(sigma 3.7)
 offset_worst_mv=-9.8269..9.4119(sigma 5.56)
 if_node_pole_mhz=406.72..479.19(sigma 15.2)
 if_pole_mhz=303.08..331.97(sigma 6.13)
 if_droop_100_db=-0.36004..-0.29987(sigma 0.0126)
 delta_ps=71.471..75.874(sigma 0.835)
 both_off_ps=0
 switching_factor_db=-4.0865..-4.068(sigma 0.00352)
 predicted_gain_db=23.554..25.877(sigma 0.472)
 predicted_ok=1
```
