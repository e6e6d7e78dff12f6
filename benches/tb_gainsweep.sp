* laimix gain sweep: conversion gain against RF frequency, 20 MHz IF

* ----------------------------------------------------------------------------
* tb_gainsweep.sp   conversion gain from 400 MHz to 1.6 GHz RF
* ----------------------------------------------------------------------------

.include cells/laimix.sp
.include benches/fixture.sp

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

* RF in MHz. Every RF and its LO must be a multiple of 10 MHz, so both fit
* whole periods in the 100 ns window that ends at 125 ns.
foreach frequency 400 500 610 700 800 900 1000 1100 1200 1300 1400 1430 1500 1600
  alterparam frf={$frequency}e6
  reset
  save v(rfp) v(rfn) v(ifp) v(ifn)
  tran 5p 125n 0 10p

  let rfp = v(rfp)
  let rfn = v(rfn)
  let ifp = v(ifp)
  let ifn = v(ifn)
  wrdata gainsweep_{$frequency}.txt rfp rfn ifp ifn
end
.endc

.end
