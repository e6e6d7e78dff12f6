# Crossing ss_cold_reslow, bench testmode

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica; laimix_lobuf; laimix_ifbuf.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase of the 20 MHz test-mode gain, LOPOL high against LOPOL low | at least 170, at most 190 | 180 | deg | ss_cold_reslow | 180 | 180 | met on the schematic |
| Share of 30 mismatch samples whose test-mode gain times the switching factor reaches 9 dB (28 of 30) | at least 0.93 | 1 |  | ss_cold_reslow, mean of 30 samples | 1 | 1 | met on the schematic |
| IF output DC offset, the worse LOPOL state, mean plus and minus 3 sigma, no trim | at least -25, at most 25 | -12.332 | mV | ss_cold_reslow, 3sigma of 30 samples | -12.332 | 10.665 | met on the schematic |
| IF path -3 dB frequency in test mode, RF nodes to IF pins, keeps a 100 MHz IF within 1 dB | at least 200 | 330.21 | MHz | ss_cold_reslow | 330.21 | 330.21 | met on the schematic |

```
testmode ss_cold_reslow: lopol_phase_deg=180
 gain_lopol0_db=22.086
 gain_lopol1_db=22.086
 testmode_gain_db=22.086
 offset_lopol0_mv=-4.1911e-10
 offset_lopol1_mv=-1.3919e-09
 offset_worst_mv=-1.3919e-09
 if_node_pole_mhz=522.07
 if_pole_mhz=330.21
 if_droop_100_db=-0.31427
 delta_ps=78.676
 both_off_ps=0
 switching_factor_db=-4.0989
 predicted_gain_db=17.987
 predicted_ok=1
testmode ss_cold_reslow mismatch: lopol_phase_deg=180..180(sigma 0.000183)
 gain_lopol0_db=21.486..22.64(sigma 0.266)
 gain_lopol1_db=21.485..22.64(sigma 0.266)
 testmode_gain_db=21.485..22.64(sigma 0.266)
 offset_lopol0_mv=-7.9526..7.0807(sigma 3.55)
 offset_lopol1_mv=-6.8092..4.0679(sigma 2.93)
 offset_worst_mv=-7.9526..7.0807(sigma 3.83)
 if_node_pole_mhz=512.03..528.85(sigma 3.93)
 if_pole_mhz=325.61..333.2(sigma 1.83)
 if_droop_100_db=-0.32406..-0.30808(sigma 0.00377)
 delta_ps=46.715..86.736(sigma 7.66)
 both_off_ps=0
 switching_factor_db=-4.1372..-3.9845(sigma 0.03)
 predicted_gain_db=17.413..18.6(sigma 0.271)
 predicted_ok=1
```
