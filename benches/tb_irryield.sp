* laimix_ir image rejection of one sample: 1.43 GHz band, 20 MHz IF, SB low

* ----------------------------------------------------------------------------
* tb_irryield.sp   image rejection for the mismatch yield
* ----------------------------------------------------------------------------

.include cells/laimix_ir.sp
.include cells/laimix_input_iq.sp
.include cells/laimix_quad_iq.sp
.include cells/laimix_load_iq.sp
.include cells/laimix_core_iq.sp
.include cells/laimix_replica.sp
.include cells/laimix_lobuf.sp
.include cells/laimix_lobuf_iq.sp
.include cells/laimix_ifpoly_iq.sp
.include benches/fixture.sp

* one tone a run, wanted (LO + IF) or image (LO - IF), as in tb_irr.sp
.param arf=1m alo=0.3 flo=1400e6 frf=1420e6

VTEST test  0 0
VPOL  lopol 0 0
VSB   sb    0 0
VRFP  rfsp  0 sin(0 {arf}  {frf})
VRFN  rfsn  0 sin(0 {-arf} {frf})
VLOP  losp  0 sin(0 {alo}  {flo})
VLON  losn  0 sin(0 {-alo} {flo})

XDUT vdd 0 rfp rfn lop lon ifp ifn atp atn iref test lopol sb laimix_ir

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

foreach run 1 2
  if $run = 1
    set name = "wanted"
    alterparam frf=1420e6
  end
  if $run = 2
    set name = "image"
    alterparam frf=1380e6
  end
  reset
  save v(rfp) v(rfn) v(ifp) v(ifn)
  * An even 15 ps step, as in tb_irr.sp: trtol at 14 (signoff/laimix_ir.toml)
  * leaves it uncut. With 30 mismatch samples at ss_cold, 15 ps and 10 ps
  * steps left 2 and 3 samples refused by the settling test, an even 20 ps
  * step 19 (scratch runs on the schematic).
  tran 5p 125n 0 15p

  let rfp = v(rfp)
  let rfn = v(rfn)
  let ifp = v(ifp)
  let ifn = v(ifn)
  wrdata yield_{$name}.txt rfp rfn ifp ifn
end
.endc

.end
