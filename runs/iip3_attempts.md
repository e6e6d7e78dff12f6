# IIP3 attempts

The specification's stretch row asks for a two-tone IIP3 of at least -12 dBm
at tt on the schematic. The first cut gave -13.57 dBm. This record holds the
analysis of that figure and the three attempts made on it. Every IIP3 below
comes from the two-tone testbench (tones at 1440 and 1460 MHz, LO at
1410 MHz, three levels from -40 to -28 dBm a tone) run at tt with every block
on the schematic. The current record of the final cells is runs/iip3.md.

## 1. Where the IM3 comes from

A copy of the two-tone testbench was run at tt on the schematic
(`signoff sim --schematic`, two levels) with the core's IF nodes, the common
sources, VBL and the drain currents of the common-gate devices, the switches
and the loads saved as well. The copy was kept outside the project. At each
point the IM3 products (10 and 70 MHz at the IF, 1420 and 1480 MHz at RF)
were compared with the fundamentals, and the ratio was referred to the input
level at the RF pins. The figures at -34.45 dBm a tone, on the first-cut
cells, are given in the following table.

| Point | Signal | IM3 below fundamental (dB) | IIP3 referred to the pins (dBm) |
|---|---|---:|---:|
| RF pins | RFP - RFN | 62.0 | -3.4 |
| Common-gate pair | drain current, P - N | 62.4 | -3.3 |
| Quad | switch current into OUTP less OUTN | 53.9 | -7.5 |
| Loads | drain current, P - N | 52.7 | -8.1 |
| Core IF nodes | OUTP - OUTN | 39.7 | -14.6 |
| IF pins | IFP - IFN | 41.8 | -13.6 |

The common-gate input is not the limit. The loads lose 6.5 dB of IIP3
between the current that they carry and the voltage that it develops
across them, and they set the figure. The source followers do not add IM3.
Their IM3 falls 2.0 dB further than their fundamental, because their
compression partly cancels the loads' expansion, so the IF pins read 1.0 dB
better than the core's IF nodes. The 2 f_LO ripple at the core's IF nodes
is a common-mode signal of 59 mV peak, of which 26 mV reaches IFP. It costs
the followers some fundamental but does not dominate the IM3.

The loads alone were checked with a DC sweep of one pfet_01v8_lvt of
160 / 2.5 um at tt (ngspice by hand with the run's .spiceinit), gate at
0.467 V (VBL of the same two-tone run), driven by 1.2 mA plus the measured
two-tone current. Their voltage carries IM3 43.3 dB under the fundamental,
which with the 52.7 dB of the current accounts for most of the 39.7 dB at
the core's IF nodes. The same sweep shows how steeply this depends on the
bias. The loads sit at a 0.449 V drop against a triode edge near 0.72 V of
overdrive, and the swing of -34 dBm a tone (80 mV differential a tone at
the core's IF nodes, 278 mV peak to peak on OUTP with the ripple) carries
them well into the curved part of the characteristic. The sweep's figures
are given in the following table.

| Load drop at 1.2 mA (V) | VBL (V) | Fundamental (dBV) | IM3 below fundamental (dB) |
|---:|---:|---:|---:|
| 0.473 | 0.48 | -21.2 | 38.6 |
| 0.454 | 0.47 | -22.2 | 42.3 |
| 0.438 | 0.46 | -23.1 | 45.5 |
| 0.423 | 0.45 | -23.8 | 48.1 |
| 0.410 | 0.44 | -24.5 | 50.5 |

The loads, the common-gate pair and the quad are drawn, so none of them can
change without a new layout. The one bias that sets the loads' distance
from the triode edge and is outside the drawn core is the replica's
reference drop (XREF_RES in the replica).

## 2. Attempts

Each attempt is listed in the following table. The IIP3 of attempt 1 is
from `make iip3` (runs/iip3.md at commit a8a3583). Those of attempts 2 and 3
are from `signoff sim crossings/laimix_iip3.toml twotone --corner tt
--schematic`, the command of `make iip3`, with the changed replica.

| Attempt | Change | Reference drop at tt | IF fundamental at -34 dBm (dBV) | IIP3 (dBm) | Kept |
|---|---|---:|---:|---:|---|
| 1 | first cut, XREF_RES l = 18.33 um | 0.45 V | -23.70 | -13.57 | replaced |
| 2 | XREF_RES l = 17.55 um | 0.43 V | -24.53 | -12.46 | replaced by attempt 3 |
| 3 | XREF_RES l = 17.15 um | 0.42 V | -24.94 | -11.84 | yes |

Attempt 2 missed the stretch limit, and its other rows were not run.
Attempt 3 meets it. Its one-tone floor lies 22.5 dB under the least IM3
product, against 20 dB needed by the two-tone analysis. After the change was
committed, `make iip3` was rerun at commit 2e3dbcd and gave the same
-11.84 dBm, which runs/iip3.md now holds and the iip3 bench accepts.

## 3. Other rows with attempt 3

Attempt 3 was run through the rows that the change can move, each with
`signoff sim signoff/laimix.toml BENCH --corner X`, on the extracted core
with the other blocks on the schematic (build/v42 in the working tree, not
kept). The earlier column is the README's sign-off run on the first cut at
commit 563cd4d, also on the extracted core. The figures are given in the
following table.

| Row | Limit | Corner | First cut | Attempt 3 |
|---|---|---|---:|---:|
| Conversion gain, 1.43 GHz | at least 10 dB | tt | 17.4 dB | 16.29 dB |
| | | ss_cold | 24.5 dB | 22.88 dB |
| | | ff_hot | 13.1 dB | 12.37 dB |
| Gain at 611 MHz less gain at 1.43 GHz | within 3 dB | tt | 0.65 dB | 0.58 dB |
| | | ss_cold | 1.25 dB | 0.94 dB |
| | | ff_hot | 0.56 dB | 0.51 dB |
| S11, worst band and state | at most -8 dB | tt | -17.5 dB | -17.63 dB |
| | | ss_cold | -15.0 dB | -15.04 dB |
| | | ff_hot | -18.2 dB | -18.27 dB |
| Power while mixing | at most 28 mW | tt | 12.2 mW | 12.20 mW |
| Test-mode phase, LOPOL flipped | 170 to 190 deg | tt, ss_cold, ff_hot | 180 deg | 180 deg |
| Test-mode IF path pole | at least 200 MHz | tt | 294 MHz | 282.9 MHz |
| | | ss_cold | 282 MHz | 308.0 MHz |
| | | ff_hot | 234 MHz | 232.5 MHz |
| Least V_ds - V_dsat | at least 50 mV | ss_cold | 221 mV | 221.1 mV |
| Test-mode yield, 30 samples | at least 0.93 | ss_cold | 1.0 | 1.0 |
| IF offset, 3 sigma of 30 samples | within 25 mV | ss_cold | -19.9 to 16.9 mV | -17.0 to 14.2 mV |
| Gain, LO at 0.15 V peak | at least 10 dB | tt | 17.4 dB | 16.26 dB |
| | | ss_cold | 24.5 dB | 22.90 dB |
| | | ff_hot | 13.0 dB | 12.28 dB |
| Gain, LO at 0.6 V peak | at least 10 dB | tt | 17.4 dB | 16.30 dB |
| | | ss_cold | 24.4 dB | 22.84 dB |
| | | ff_hot | 13.2 dB | 12.39 dB |
| Model direct gain error | within 1.5 dB | tt | | +0.41 dB |
| | | ss_cold | | +0.85 dB |
| | | ff_hot | | +0.18 dB |
| Model predicted gain error | within 1.5 dB | tt | | +0.39 dB |
| | | ss_cold | | +0.55 dB |
| | | ff_hot | | +0.41 dB |
| Replica loop phase margin | at least 45 deg | tt | 75.5 deg | 78.2 deg |
| | | ss_cold | 62.1 deg | 64.7 deg |
| | | ff_hot | 83.2 deg | 84.4 deg |
| LO self-bias phase margin | at least 45 deg | tt | 92.7 deg | 92.7 deg |
| | | ss_cold | 90.2 deg | 90.2 deg |
| | | ff_hot | 95.3 deg | 95.3 deg |
| Start-up, worst net and segment | at most 10 us | tt | 0.73 us | 0.75 us |
| | | ss_cold | 0.76 us | 0.72 us |
| | | ff_hot | 0.67 us | 0.95 us |

The model's errors were not in the first cut's sign-off run, so that column
is empty. The yield and offset rows were run with `--samples 30` and the
other test-mode and operating-point rows with `--samples 0`. The gain falls
by 0.7 to 1.6 dB over the corners and keeps 2.4 dB over its limit at ff_hot.
The offset improves because the loads work further from the triode edge.
Start-up at ff_hot slows from 0.67 to 0.95 us, still far inside its
limit.

The crossing records in runs/crossings, the datasheet records in
runs/datasheet and the replay record were made on the first cut and were not
rerun. The load comparison (loadcompare bench) was not rerun either. Its
res_high_po loads in laimix_core_res are still sized for a 0.45 V drop, so
its stretch row no longer compares loads of exactly the same drop.
