* laimix_ir mixer testbench: conversion gain, flatness, LO range and power

* ----------------------------------------------------------------------------
* tb_irmixer.sp   image-reject mixer gain, SB low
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

.param frf=1430e6 fif=20e6 arf=2m alo=0.3
.param flo={frf-fif}

* sources
* TEST is low from time zero, so the operating point is the LO path's idle
* state with every quad gate high, and the LO starts from it. The gain is
* read over the last IF period and checked against the period ending 25 ns
* earlier; tmax of 20 ps is 1/32 of the shortest RF period (1.5 GHz).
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

* runs: RF band in MHz and LO peak per side in mV
foreach run 1 2 3 4
  if $run = 1
    set name = "1430_300"
    alterparam frf=1430e6
    alterparam alo=0.3
  end
  if $run = 2
    set name = "611_300"
    alterparam frf=611e6
    alterparam alo=0.3
  end
  if $run = 3
    set name = "1430_150"
    alterparam frf=1430e6
    alterparam alo=0.15
  end
  if $run = 4
    set name = "1430_600"
    alterparam frf=1430e6
    alterparam alo=0.6
  end
  reset
  save v(rfp) v(rfn) v(ifp) v(ifn) v(vdd) i(vdd)
  tran 5p 125n 0 20p

  let rfp = v(rfp)
  let rfn = v(rfn)
  let ifp = v(ifp)
  let ifn = v(ifn)
  wrdata irmixer_{$name}.txt rfp rfn ifp ifn

  * supply power over the read window, nominal run
  if $run = 1
    let supply = -i(vdd) * v(vdd) * 1000
    meas tran power_mw avg supply from=75n to=125n
  end
end
.endc

.end
