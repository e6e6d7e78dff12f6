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
| Commit | 166b9e5e745ff3e51b930b55eceafa73a9233dd5 (clean) |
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
| -40.49 | -31.01 | -89.29 | -90.01 | -11.35 |
| -34.48 | -24.94 | -70.88 | -71.39 | -11.51 |
| -28.43 | -18.58 | -51.75 | -52.27 | -11.85 |

The IIP3, the lowest of the levels, is -11.85 dBm, which meets the
specification's stretch limit of at least -12 dBm. The IM3 grows
3.11 dB/dB and the fundamental 1.03 dB/dB over these levels, and the
one-tone floor lies 21.5 dB under the least IM3.

## 3. Fingerprint

The figure depends on the files in the following table, by sha256 of their
contents at the time of the run.

| File | sha256 |
|---|---|
| cells/laimix.sp | 2a7ed5599cedae44c720bad8aa18bca36c2265b359296b986a4f2889708c3030 |
| cells/laimix_core.sp | 8b23384ac591213b15b5e80040a326e006468191921657a3f56888fc5f2f0aa1 |
| cells/laimix_core_iq.sp | 46cfdd1fbba00bf755ddee37f88a781fb2640524b2e802721f941dee5e123b2e |
| cells/laimix_core_res.sp | 10a15f2c66c73b8ebc7e8fac1a584ba49e96976525bb17a393821e18578b48f4 |
| cells/laimix_ifbuf.sp | cae03180dbcb106572072b99ee812834acc4e600f6ec7d69845ce78fb53bc51a |
| cells/laimix_ifpoly_iq.sp | d8cf5121e45485cb4e7faf4cc35d7efad0c54a7e3fc6bf81a9f4b1eb2a4f9f2b |
| cells/laimix_input.sp | 85f96414f484b4ae26f34ba615da5c9cd4fb994330916f07e4bf20edd16a2019 |
| cells/laimix_input_iq.sp | 44ad165d587f5fc5b7b74bdca7c532e1cb0ea2ad777d5eb0db107826ee363594 |
| cells/laimix_ir.sp | 320652f8d6b9f753f047c2d9bf8237bc6651c4fbd75e6249a6f10b2186a23e0f |
| cells/laimix_load.sp | ac0cf5646b6020a6990f80abbd47e9759deb31efdcc2eb5a109288adb10b70cb |
| cells/laimix_load_iq.sp | 0ba5f153e48767d0c87c07518907e5e2442bf4af759edf13ca1363ec8c752dd5 |
| cells/laimix_lobuf.sp | 2685e935241afc9ba88e6e66d1e10fa3bed9b847a886f48906556620c106e25c |
| cells/laimix_lobuf_iq.sp | 67da64210496cda4860943c3f52e8299ac33a745a1be0ed9178fe620786ad212 |
| cells/laimix_quad.sp | 9949e1d9d13d5504eb8bc5d0bdae65ba20748c9856490b25ed44e3acab86419a |
| cells/laimix_quad_iq.sp | b447de56ed6530af2dba30c710e7f9c3f93e87e1b6193b44f520276a1222d674 |
| cells/laimix_replica.sp | 936cb4663d3e4b44bac925e4127d77d30ea550027a8ecb466ecbfb02115379d2 |
| benches/tb_twotone.sp | 2b0e306e26f7607d0986c99f2a1b388ca2ee72a7dac4ce6790773dd823013044 |
| benches/fixture.sp | 01f8a41c000a199abe2c063ed25b8d07438172a3fca1ef7e8c1a99e351046945 |
| benches/twotone.py | d6b78f0ad8b5e1feaf184580e46cf6f8d828d4cc794b335dcbe7abb1fdceab32 |
| crossings/laimix_iip3.toml | afb8d59954166a129f2f27d353543d889cce2b0554b77dc008ed4b947e587895 |

## 4. Machine-readable lines

```iip3-record
commit = 166b9e5e745ff3e51b930b55eceafa73a9233dd5
dirty = no
corner = tt
conditions = tt, 1.8 V, 27 C
netlist = c34b3bb50a9ceb06be26fc8ae459111cff6e08d30f3173088cf92249e714fcc0 laimix_core
netlist = 0ee11e885872be0040726a5a1fe92b0084e18dbedd4e4f546b012c01a4e1e1b6 laimix_replica
netlist = eef42bdbd9977b0c93b1ffa072a910d6c77786489454340c806d7b644642b508 laimix_lobuf
netlist = a60e583a832e7eda683026520d42c3d4175dbf82c5f0d2273d092160a306ff8c laimix_ifbuf
level = -40.4914 -31.0116 -89.2936 -90.0073 -11.3504
level = -34.4806 -24.9354 -70.8776 -71.3905 -11.5095
level = -28.4334 -18.5791 -51.7536 -52.2671 -11.8461
iip3_dbm = -11.8461
im3_slope = 3.1133
fundamental_slope = 1.0311
floor_margin_db = 21.5445
sha256 = 2a7ed5599cedae44c720bad8aa18bca36c2265b359296b986a4f2889708c3030 cells/laimix.sp
sha256 = 8b23384ac591213b15b5e80040a326e006468191921657a3f56888fc5f2f0aa1 cells/laimix_core.sp
sha256 = 46cfdd1fbba00bf755ddee37f88a781fb2640524b2e802721f941dee5e123b2e cells/laimix_core_iq.sp
sha256 = 10a15f2c66c73b8ebc7e8fac1a584ba49e96976525bb17a393821e18578b48f4 cells/laimix_core_res.sp
sha256 = cae03180dbcb106572072b99ee812834acc4e600f6ec7d69845ce78fb53bc51a cells/laimix_ifbuf.sp
sha256 = d8cf5121e45485cb4e7faf4cc35d7efad0c54a7e3fc6bf81a9f4b1eb2a4f9f2b cells/laimix_ifpoly_iq.sp
sha256 = 85f96414f484b4ae26f34ba615da5c9cd4fb994330916f07e4bf20edd16a2019 cells/laimix_input.sp
sha256 = 44ad165d587f5fc5b7b74bdca7c532e1cb0ea2ad777d5eb0db107826ee363594 cells/laimix_input_iq.sp
sha256 = 320652f8d6b9f753f047c2d9bf8237bc6651c4fbd75e6249a6f10b2186a23e0f cells/laimix_ir.sp
sha256 = ac0cf5646b6020a6990f80abbd47e9759deb31efdcc2eb5a109288adb10b70cb cells/laimix_load.sp
sha256 = 0ba5f153e48767d0c87c07518907e5e2442bf4af759edf13ca1363ec8c752dd5 cells/laimix_load_iq.sp
sha256 = 2685e935241afc9ba88e6e66d1e10fa3bed9b847a886f48906556620c106e25c cells/laimix_lobuf.sp
sha256 = 67da64210496cda4860943c3f52e8299ac33a745a1be0ed9178fe620786ad212 cells/laimix_lobuf_iq.sp
sha256 = 9949e1d9d13d5504eb8bc5d0bdae65ba20748c9856490b25ed44e3acab86419a cells/laimix_quad.sp
sha256 = b447de56ed6530af2dba30c710e7f9c3f93e87e1b6193b44f520276a1222d674 cells/laimix_quad_iq.sp
sha256 = 936cb4663d3e4b44bac925e4127d77d30ea550027a8ecb466ecbfb02115379d2 cells/laimix_replica.sp
sha256 = 2b0e306e26f7607d0986c99f2a1b388ca2ee72a7dac4ce6790773dd823013044 benches/tb_twotone.sp
sha256 = 01f8a41c000a199abe2c063ed25b8d07438172a3fca1ef7e8c1a99e351046945 benches/fixture.sp
sha256 = d6b78f0ad8b5e1feaf184580e46cf6f8d828d4cc794b335dcbe7abb1fdceab32 benches/twotone.py
sha256 = afb8d59954166a129f2f27d353543d889cce2b0554b77dc008ed4b947e587895 crossings/laimix_iip3.toml
```
