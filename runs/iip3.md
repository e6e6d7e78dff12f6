# Two-tone IIP3

This record is written by `make iip3` and committed with its generator
(benches/iip3.py). It holds the two-tone IIP3 of the whole mixer on the
schematic, with every block as transistors, at one corner. The iip3 bench
reads the block in section 4 and refuses the record once any file listed
there differs from its fingerprint, or once a schematic cell that signoff
hands it differs from the netlist simulated here.

## 1. Run

The run is given in the following table.

| Item | Value |
|---|---|
| Commit | c6385b24c51125a50fc29836bc3c0533d44523c0 (with uncommitted changes) |
| Corner | tt, 1.8 V, 27 C |
| Netlists | laimix_core; laimix_replica; laimix_lobuf; laimix_ifbuf (schematic) |
| Command | `signoff sim crossings/laimix_iip3.toml twotone --corner tt --schematic --out build/iip3` |
| LO | 1410 MHz, 0.3 V peak per side from 50 ohm |
| RF tones | 1440 and 1460 MHz, equal levels, 50 ohm per side |
| IF tones | 30 and 50 MHz |
| IM3 products | 10 and 70 MHz |
| Window | 100 ns after 400 ns of settling, coherent with every tone |

Only corner tt was run, without mismatch and without the
extracted core. The floor of the IM3 bins was taken from a run with the
first tone alone at -28 dBm.

## 2. Results

The input level is the mean of the two tones at the RF pins (RFP - RFN into
100 ohm), and the IF levels are those of IFP - IFN. Each level's IIP3 uses the
worse of the two IM3 products. The figures are given in the following table.

| Input per tone (dBm) | IF fundamental (dBV) | IM3 10 MHz (dBV) | IM3 70 MHz (dBV) | IIP3 (dBm) |
|---:|---:|---:|---:|---:|
| -40.49 | -31.01 | -89.23 | -89.96 | -11.38 |
| -34.48 | -24.94 | -70.89 | -71.41 | -11.50 |
| -28.43 | -18.58 | -51.77 | -52.29 | -11.84 |

The IIP3, the lowest of the levels, is -11.84 dBm, which meets the
specification's stretch limit of at least -12 dBm. The IM3 grows
3.11 dB/dB and the fundamental 1.03 dB/dB over these levels, and the
one-tone floor lies 22.5 dB under the least IM3.

## 3. Fingerprint

The figure depends on the files in the following table, by sha256 of their
contents at the time of the run.

| File | sha256 |
|---|---|
| cells/laimix.sp | 2a7ed5599cedae44c720bad8aa18bca36c2265b359296b986a4f2889708c3030 |
| cells/laimix_core.sp | 8b23384ac591213b15b5e80040a326e006468191921657a3f56888fc5f2f0aa1 |
| cells/laimix_core_res.sp | 10a15f2c66c73b8ebc7e8fac1a584ba49e96976525bb17a393821e18578b48f4 |
| cells/laimix_ifbuf.sp | cae03180dbcb106572072b99ee812834acc4e600f6ec7d69845ce78fb53bc51a |
| cells/laimix_input.sp | 85f96414f484b4ae26f34ba615da5c9cd4fb994330916f07e4bf20edd16a2019 |
| cells/laimix_load.sp | 47323ccd3f1e642d407c4d273b5a5cf7d95ac8cbe76f9cc4d027bbb1f3c1255c |
| cells/laimix_lobuf.sp | 2685e935241afc9ba88e6e66d1e10fa3bed9b847a886f48906556620c106e25c |
| cells/laimix_quad.sp | 9949e1d9d13d5504eb8bc5d0bdae65ba20748c9856490b25ed44e3acab86419a |
| cells/laimix_replica.sp | 1b8262791a522b54e85f71b0ad2eb46348b2ccf935c37fde9b3975a8386424a3 |
| benches/tb_twotone.sp | 2b0e306e26f7607d0986c99f2a1b388ca2ee72a7dac4ce6790773dd823013044 |
| benches/fixture.sp | 01f8a41c000a199abe2c063ed25b8d07438172a3fca1ef7e8c1a99e351046945 |
| benches/twotone.py | d6b78f0ad8b5e1feaf184580e46cf6f8d828d4cc794b335dcbe7abb1fdceab32 |
| crossings/laimix_iip3.toml | afb8d59954166a129f2f27d353543d889cce2b0554b77dc008ed4b947e587895 |

## 4. Machine-readable lines

```iip3-record
commit = c6385b24c51125a50fc29836bc3c0533d44523c0
dirty = yes
corner = tt
conditions = tt, 1.8 V, 27 C
netlist = c34b3bb50a9ceb06be26fc8ae459111cff6e08d30f3173088cf92249e714fcc0 laimix_core
netlist = 9d74d73da983339d768bacd7f16a11383c563ff4e31ce9f8e8bd9aba9b477d94 laimix_replica
netlist = eef42bdbd9977b0c93b1ffa072a910d6c77786489454340c806d7b644642b508 laimix_lobuf
netlist = a60e583a832e7eda683026520d42c3d4175dbf82c5f0d2273d092160a306ff8c laimix_ifbuf
level = -40.4915 -31.0126 -89.2257 -89.9582 -11.3849
level = -34.4807 -24.9366 -70.8888 -71.4104 -11.5046
level = -28.4335 -18.5812 -51.7662 -52.2943 -11.8409
iip3_dbm = -11.8409
im3_slope = 3.1067
fundamental_slope = 1.0310
floor_margin_db = 22.4803
sha256 = 2a7ed5599cedae44c720bad8aa18bca36c2265b359296b986a4f2889708c3030 cells/laimix.sp
sha256 = 8b23384ac591213b15b5e80040a326e006468191921657a3f56888fc5f2f0aa1 cells/laimix_core.sp
sha256 = 10a15f2c66c73b8ebc7e8fac1a584ba49e96976525bb17a393821e18578b48f4 cells/laimix_core_res.sp
sha256 = cae03180dbcb106572072b99ee812834acc4e600f6ec7d69845ce78fb53bc51a cells/laimix_ifbuf.sp
sha256 = 85f96414f484b4ae26f34ba615da5c9cd4fb994330916f07e4bf20edd16a2019 cells/laimix_input.sp
sha256 = 47323ccd3f1e642d407c4d273b5a5cf7d95ac8cbe76f9cc4d027bbb1f3c1255c cells/laimix_load.sp
sha256 = 2685e935241afc9ba88e6e66d1e10fa3bed9b847a886f48906556620c106e25c cells/laimix_lobuf.sp
sha256 = 9949e1d9d13d5504eb8bc5d0bdae65ba20748c9856490b25ed44e3acab86419a cells/laimix_quad.sp
sha256 = 1b8262791a522b54e85f71b0ad2eb46348b2ccf935c37fde9b3975a8386424a3 cells/laimix_replica.sp
sha256 = 2b0e306e26f7607d0986c99f2a1b388ca2ee72a7dac4ce6790773dd823013044 benches/tb_twotone.sp
sha256 = 01f8a41c000a199abe2c063ed25b8d07438172a3fca1ef7e8c1a99e351046945 benches/fixture.sp
sha256 = d6b78f0ad8b5e1feaf184580e46cf6f8d828d4cc794b335dcbe7abb1fdceab32 benches/twotone.py
sha256 = afb8d59954166a129f2f27d353543d889cce2b0554b77dc008ed4b947e587895 crossings/laimix_iip3.toml
```
