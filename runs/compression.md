# Input 1 dB compression at 1.43 GHz

Written by benches/compression_record.py, which make compression runs, from
runs of benches/tb_compression.sp; a generated file, committed with its generator.

## 1. Run

| Item | Value |
|---|---|
| Commands | `signoff sim crossings/laimix_compression.toml compression --corner tt,ss_cold,ff_hot --at pin=-40,-30,-26,-23,-20,-17,-14,-11,-8,-5 -j 4 --out build/compression` for tt and ff_hot (run to 425 ns; its ss_cold runs did not all settle within 0.05 dB there and are not used), then `signoff sim crossings/laimix_compression.toml compression --at pin=-40,-30,-26,-23,-20,-17,-14 --corner ss_cold --at stop=825e-9 -j 8 --out build/compression_ss_cold` |
| Netlists | laimix_core, extracted by Magic; laimix_replica, extracted by Magic; laimix_lobuf, extracted by Magic; laimix_ifbuf, extracted by Magic |
| Figures | transistors, every block as its netlist above, no mismatch |
| RF | 1430 MHz, one tone, available power from 50 ohm per side (100 ohm differential) |
| LO | 1410 MHz, 0.3 V peak per side from 50 ohm |
| Window | the last 100 ns of the run; the 100 ns before must agree within 0.05 dB |
| Run length | tt 425 ns, ss_cold 825 ns, ff_hot 425 ns |

The gain over the source is the IF tone over the differential source tone
(EMF); the gain over the pins is the IF tone over RFP - RFN, as in the
mixer bench. The input 1 dB compression point is the available power at
which the gain over the source falls 1 dB below its value at the lowest
level, interpolated linearly in dB between the two levels about it.

## 2. Compression points

| Corner | Input P1dB (dBm, available) | Gain over the pins at the lowest level (dB) |
|---|---:|---:|
| tt | -12.1 | 16.20 |
| ss_cold | -20.5 | 22.68 |
| ff_hot | -10.3 | 12.31 |

The datasheet quotes the worst corner: an input 1 dB compression point of -20.5 dBm at ss_cold (transistors).

## 3. Levels

### tt

| Available power (dBm) | Gain over source (dB) | Compression (dB) | Gain over pins (dB) | Pins over source (dB) | Settling (dB) |
|---:|---:|---:|---:|---:|---:|
| -40 | 9.691 | 0.000 | 16.196 | -6.504 | -0.0030 |
| -30 | 9.745 | -0.053 | 16.238 | -6.494 | -0.0053 |
| -26 | 9.846 | -0.154 | 16.321 | -6.475 | -0.0090 |
| -23 | 10.028 | -0.337 | 16.471 | -6.443 | -0.0153 |
| -20 | 10.396 | -0.705 | 16.767 | -6.371 | -0.0269 |
| -17 | 10.650 | -0.959 | 16.863 | -6.213 | -0.0293 |
| -14 | 9.857 | -0.166 | 15.827 | -5.970 | -0.0134 |
| -11 | 8.012 | 1.680 | 13.592 | -5.580 | -0.0004 |
| -8 | 5.486 | 4.205 | 10.367 | -4.881 | 0.0068 |
| -5 | 2.575 | 7.116 | 6.463 | -3.888 | 0.0113 |

### ss_cold

| Available power (dBm) | Gain over source (dB) | Compression (dB) | Gain over pins (dB) | Pins over source (dB) | Settling (dB) |
|---:|---:|---:|---:|---:|---:|
| -40 | 15.482 | 0.000 | 22.684 | -7.202 | 0.0001 |
| -30 | 16.098 | -0.616 | 23.271 | -7.173 | 0.0003 |
| -26 | 16.592 | -1.110 | 23.694 | -7.102 | 0.0020 |
| -23 | 15.950 | -0.468 | 22.944 | -6.994 | 0.0013 |
| -20 | 14.214 | 1.268 | 21.101 | -6.887 | -0.0004 |
| -17 | 11.862 | 3.619 | 18.623 | -6.761 | -0.0010 |
| -14 | 9.207 | 6.275 | 15.724 | -6.517 | -0.0006 |

### ff_hot

| Available power (dBm) | Gain over source (dB) | Compression (dB) | Gain over pins (dB) | Pins over source (dB) | Settling (dB) |
|---:|---:|---:|---:|---:|---:|
| -40 | 6.283 | 0.000 | 12.305 | -6.022 | 0.0003 |
| -30 | 6.282 | 0.002 | 12.296 | -6.014 | -0.0001 |
| -26 | 6.279 | 0.005 | 12.279 | -6.001 | -0.0007 |
| -23 | 6.273 | 0.010 | 12.252 | -5.979 | -0.0016 |
| -20 | 6.261 | 0.023 | 12.195 | -5.935 | -0.0037 |
| -17 | 6.223 | 0.061 | 12.068 | -5.845 | -0.0080 |
| -14 | 6.083 | 0.201 | 11.745 | -5.662 | -0.0160 |
| -11 | 5.596 | 0.687 | 10.902 | -5.305 | -0.0243 |
| -8 | 4.308 | 1.975 | 8.991 | -4.682 | -0.0227 |
| -5 | 2.094 | 4.190 | 5.890 | -3.797 | -0.0177 |
