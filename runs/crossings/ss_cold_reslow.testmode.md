# Crossing ss_cold_reslow, bench testmode

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica, extracted by Magic; laimix_lobuf, extracted by Magic; laimix_ifbuf, extracted by Magic.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase of the 20 MHz test-mode gain, LOPOL high against LOPOL low | at least 170, at most 190 | 180 | deg | ss_cold_reslow | 180 | 180 | met |
| Share of 30 mismatch samples whose test-mode gain times the switching factor reaches 9 dB (28 of 30) | at least 0.93 | 1 |  | ss_cold_reslow, mean of 30 samples | 1 | 1 | met |
| IF output DC offset, the worse LOPOL state, mean plus and minus 3 sigma, no trim | at least -25, at most 25 | -10.977 | mV | ss_cold_reslow, 3sigma of 30 samples | -10.977 | 10.921 | met |
| IF path -3 dB frequency in test mode, RF nodes to IF pins, keeps a 100 MHz IF within 1 dB | at least 200 | 318.68 | MHz | ss_cold_reslow | 318.68 | 318.68 | met |

```
testmode ss_cold_reslow: lopol_phase_deg=180
 gain_lopol0_db=20.944
 gain_lopol1_db=20.944
 testmode_gain_db=20.944
 offset_lopol0_mv=-5.6361e-10
 offset_lopol1_mv=-1.5513e-09
 offset_worst_mv=-1.5513e-09
 if_node_pole_mhz=498.31
 if_pole_mhz=318.68
 if_droop_100_db=-0.33842
 delta_ps=102.47
 both_off_ps=0
 switching_factor_db=-4.2227
 predicted_gain_db=16.721
 predicted_ok=1
testmode ss_cold_reslow mismatch: lopol_phase_deg=180..180(sigma 0.000183)
 gain_lopol0_db=20.616..21.544(sigma 0.215)
 gain_lopol1_db=20.617..21.544(sigma 0.215)
 testmode_gain_db=20.616..21.544(sigma 0.215)
 offset_lopol0_mv=-5.6636..9.3242(sigma 3.41)
 offset_lopol1_mv=-4.497..5.1676(sigma 2.83)
 offset_worst_mv=-5.6636..9.3242(sigma 3.65)
 if_node_pole_mhz=491.21..512.5(sigma 4.72)
 if_pole_mhz=315.45..324.54(sigma 2)
 if_droop_100_db=-0.34584..-0.32593(sigma 0.00442)
 delta_ps=97.199..106.03(sigma 2.02)
 both_off_ps=0
 switching_factor_db=-4.2441..-4.1924(sigma 0.0118)
 predicted_gain_db=16.382..17.316(sigma 0.214)
 predicted_ok=1
```
