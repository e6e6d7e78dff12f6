* laimix LO range: conversion gain at 1430 MHz with the LO at 0.15 and 0.6 V peak

* ----------------------------------------------------------------------------
* tb_lorange.sp   mixing gain at both ends of the LO range
* ----------------------------------------------------------------------------

.include cells/laimix.sp
.include benches/replay.sp
.include benches/fixture.sp
.include benches/copies.sp
.include benches/probes.sp

.param frf=1430e6 fif=20e6 arf=2m alo=0.15
.param flo={frf-fif}

* sources
* TEST is low from time zero, so the operating point is the buffer's own idle
* state with no LO and the LO then starts from it.
VTEST test  0 0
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

foreach level 150 600
  alterparam alo={$level}e-3
  reset
  save v(rfp) v(rfn) v(ifp) v(ifn) v(c_outp) v(c_outn) v(c_csp) v(c_csn) v(c_gp) v(c_gn)
  + @m.xra1.xm.msky130_fd_pr__nfet_01v8_lvt[id] @m.xra2.xm.msky130_fd_pr__nfet_01v8_lvt[id]
  + @m.xrb1.xm.msky130_fd_pr__nfet_01v8_lvt[id] @m.xrb2.xm.msky130_fd_pr__nfet_01v8_lvt[id]
  + @m.xra1.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xra2.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  + @m.xrb1.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xrb2.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  + @m.xrcp.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xrcn.xm.msky130_fd_pr__nfet_01v8[vdsat]
  tran 5p 125n 0 10p

  * quad gates at the idle operating point, before the LO has moved
  if $level = 150
    let gp_idle = v(c_gp)[0]
    let gn_idle = v(c_gn)[0]
    echo "gp_idle_v = $&gp_idle"
    echo "gn_idle_v = $&gn_idle"
  end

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
  wrdata lorange_{$level}.txt rfp rfn ifp ifn ia1 ia2 ib1 ib2 hcgp hcgn ha1 ha2 hb1 hb2
end
.endc

.end
