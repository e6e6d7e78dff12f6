* laimix mixer testbench: conversion gain at 1430 and 611 MHz, 20 MHz IF

* ----------------------------------------------------------------------------
* tb_mixer.sp   whole-mixer conversion gain and power
* ----------------------------------------------------------------------------

.include cells/laimix.sp
.include cells/laimix_input.sp
.include cells/laimix_quad.sp
.include cells/laimix_load.sp
.include cells/laimix_core.sp
.include cells/laimix_replica.sp
.include cells/laimix_lobuf.sp
.include cells/laimix_ifbuf.sp
.include benches/replay.sp
.include benches/fixture.sp
.include benches/copies.sp
.include benches/probes.sp

.param frf=1430e6 fif=20e6 arf=2m alo=0.3
.param flo={frf-fif}
.param trelease=1n

* sources
VTEST test  0 pwl(0 {vdd} {trelease} {vdd} {trelease+100p} 0)
VPOL  lopol 0 0
VRFP  rfsp  0 sin(0 {arf}  {frf})
VRFN  rfsn  0 sin(0 {-arf} {frf})
VLOP  losp  0 sin(0 {alo}  {flo})
VLON  losn  0 sin(0 {-alo} {flo})

XDUT vdd 0 rfp rfn lop lon ifp ifn atp atn iref test lopol laimix

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

foreach band 1430 611
  alterparam frf={$band}e6
  reset
  save v(rfp) v(rfn) v(ifp) v(ifn) v(vdd) i(vdd) v(c_outp) v(c_outn) v(c_csp) v(c_csn)
  + @m.xra1.xm.msky130_fd_pr__nfet_01v8_lvt[id] @m.xra2.xm.msky130_fd_pr__nfet_01v8_lvt[id]
  + @m.xrb1.xm.msky130_fd_pr__nfet_01v8_lvt[id] @m.xrb2.xm.msky130_fd_pr__nfet_01v8_lvt[id]
  + @m.xra1.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xra2.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  + @m.xrb1.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xrb2.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  + @m.xrcp.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xrcn.xm.msky130_fd_pr__nfet_01v8[vdsat]
  tran 5p 225n 0 10p

  * records for the gain extraction
  let rfp = v(rfp)
  let rfn = v(rfn)
  let ifp = v(ifp)
  let ifn = v(ifn)
  let ia1 = @m.xra1.xm.msky130_fd_pr__nfet_01v8_lvt[id]
  let ia2 = @m.xra2.xm.msky130_fd_pr__nfet_01v8_lvt[id]
  let ib1 = @m.xrb1.xm.msky130_fd_pr__nfet_01v8_lvt[id]
  let ib2 = @m.xrb2.xm.msky130_fd_pr__nfet_01v8_lvt[id]
  let hcgp = v(c_csp) - v(rfp) - @m.xrcp.xm.msky130_fd_pr__nfet_01v8[vdsat]
  let hcgn = v(c_csn) - v(rfn) - @m.xrcn.xm.msky130_fd_pr__nfet_01v8[vdsat]
  let ha1 = v(c_outp) - v(c_csp) - @m.xra1.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let ha2 = v(c_outn) - v(c_csp) - @m.xra2.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let hb1 = v(c_outp) - v(c_csn) - @m.xrb1.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let hb2 = v(c_outn) - v(c_csn) - @m.xrb2.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  wrdata mixer_{$band}.txt rfp rfn ifp ifn ia1 ia2 ib1 ib2 hcgp hcgn ha1 ha2 hb1 hb2

  * supply power over the gain window, 1430 MHz run
  if $band = 1430
    let supply = -i(vdd) * v(vdd) * 1000
    meas tran power_mw avg supply from=125n to=225n
  end
end
.endc

.end
