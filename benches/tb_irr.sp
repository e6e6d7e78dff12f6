* laimix_ir image rejection: wanted and image runs, two bands, both sidebands

* ----------------------------------------------------------------------------
* tb_irr.sp   image rejection at 20, 60 and 100 MHz IF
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

* Each run carries three RF tones, one for each IF, on the side of the LO
* that the run reads: the wanted side (RF = LO + IF with SB low, LO - IF
* with SB high) or the image side. Every frequency is a multiple of 20 MHz,
* so the 50 ns window holds whole periods of all of them.
*
* LO: one a band and sideband on that grid, next to the band (600 and
* 620 MHz for the 611 MHz band, 1400 and 1440 MHz for 1.43 GHz). With the
* three IFs on one LO, the wanted and image tones of the 60 and 100 MHz IFs
* lie outside the bands, and the LO ends of the 611 MHz band at those IFs
* (511 and 711 MHz) are not run here.
*
* Intermodulation: the IF tones are 40 MHz apart, so third-order products
* of the inputs fall on the other IFs. At 1 mV peak per side from 50 ohm
* each tone is about -53 dBm at the pins. With the IIP3 of laimix (-11.9 dBm,
* runs/iip3.md) the products lie about 82 dB under the tones, and products
* of the image run are themselves on the image side. They stay 30 dB under
* an image reading of up to 52 dB of rejection.
.param arf=1m alo=0.3 sbv=0
.param flo=1400e6 f1=1420e6 f2=1460e6 f3=1500e6

* sources; TEST low from time zero, so the LO starts from the idle state
VTEST test  0 0
VPOL  lopol 0 0
VSB   sb    0 {sbv*vdd}
VRFP1 rfsp  rfp2 sin(0 {arf}  {f1})
VRFP2 rfp2  rfp3 sin(0 {arf}  {f2})
VRFP3 rfp3  0    sin(0 {arf}  {f3})
VRFN1 rfsn  rfn2 sin(0 {-arf} {f1})
VRFN2 rfn2  rfn3 sin(0 {-arf} {f2})
VRFN3 rfn3  0    sin(0 {-arf} {f3})
VLOP  losp  0 sin(0 {alo}  {flo})
VLON  losn  0 sin(0 {-alo} {flo})

XDUT vdd 0 rfp rfn lop lon ifp ifn atp atn iref test lopol sb laimix_ir

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* runs: band, sideband, side read; LO and RF tones in MHz
foreach run 1 2 3 4 5 6 7 8
  if $run = 1
    set name = "1430_sb0_wanted"
    alterparam sbv=0
    alterparam flo=1400e6
    alterparam f1=1420e6
    alterparam f2=1460e6
    alterparam f3=1500e6
  end
  if $run = 2
    set name = "1430_sb0_image"
    alterparam sbv=0
    alterparam flo=1400e6
    alterparam f1=1380e6
    alterparam f2=1340e6
    alterparam f3=1300e6
  end
  if $run = 3
    set name = "611_sb0_wanted"
    alterparam sbv=0
    alterparam flo=600e6
    alterparam f1=620e6
    alterparam f2=660e6
    alterparam f3=700e6
  end
  if $run = 4
    set name = "611_sb0_image"
    alterparam sbv=0
    alterparam flo=600e6
    alterparam f1=580e6
    alterparam f2=540e6
    alterparam f3=500e6
  end
  if $run = 5
    set name = "1430_sb1_wanted"
    alterparam sbv=1
    alterparam flo=1440e6
    alterparam f1=1420e6
    alterparam f2=1380e6
    alterparam f3=1340e6
  end
  if $run = 6
    set name = "1430_sb1_image"
    alterparam sbv=1
    alterparam flo=1440e6
    alterparam f1=1460e6
    alterparam f2=1500e6
    alterparam f3=1540e6
  end
  if $run = 7
    set name = "611_sb1_wanted"
    alterparam sbv=1
    alterparam flo=620e6
    alterparam f1=600e6
    alterparam f2=560e6
    alterparam f3=520e6
  end
  if $run = 8
    set name = "611_sb1_image"
    alterparam sbv=1
    alterparam flo=620e6
    alterparam f1=640e6
    alterparam f2=680e6
    alterparam f3=720e6
  end
  reset
  save v(rfp) v(rfn) v(ifp) v(ifn)
  * An even 15 ps step: with trtol at 14 (signoff/laimix_ir.toml) the
  * truncation test no longer cuts it. Uneven steps move the image reading:
  * at 20 ps with trtol at 10 it moved by 2.9 dB from one window to the
  * next. Against a 5 ps step at reltol 1e-5 at ff_hot, an even 20 ps step
  * read 47.4 dB for 44.4 (an image error that moves a reading at 30 dB by
  * 0.5 dB) and 15 ps read 44.6 (scratch runs on the schematic).
  tran 5p 125n 0 15p

  let rfp = v(rfp)
  let rfn = v(rfn)
  let ifp = v(ifp)
  let ifn = v(ifn)
  wrdata irr_{$name}.txt rfp rfn ifp ifn
end
.endc

.end
