* laimix two-tone testbench: IM3 of 1440 and 1460 MHz tones, LO 1410 MHz

* ----------------------------------------------------------------------------
* tb_twotone.sp   two-tone intermodulation for the IIP3 record
* ----------------------------------------------------------------------------

.include cells/laimix.sp
.include benches/fixture.sp

* The IF tones (30, 50 MHz) and the IM3 products (10, 70 MHz) are odd
* multiples of 10 MHz and every even-order product is an even multiple, so
* no second-order product falls in an IM3 bin of the 100 ns window.
.param frf1=1440e6 frf2=1460e6 flo=1410e6 alo=0.3
.param pin=-40 second=1
.param arf={sqrt(0.2*pwr(10, pin/10))}

* sources
* Each RF side is two sine sources in series, one a tone, and arf gives pin
* dBm a tone into the matched 100 ohm differential input.
VTEST test  0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
VPOL  lopol 0 0
VRFP  rfsp  rf2p sin(0 {arf}          {frf1})
VRF2P rf2p  0    sin(0 {arf*second}   {frf2})
VRFN  rfsn  rf2n sin(0 {-arf}         {frf1})
VRF2N rf2n  0    sin(0 {-arf*second}  {frf2})
VLOP  losp  0    sin(0 {alo}          {flo})
VLON  losn  0    sin(0 {-alo}         {flo})

XDUT vdd 0 rfp rfn lop lon ifp ifn atp atn iref test lopol laimix

* The replica loop settles VBL with a time constant near 100 ns, and its drift
* modulates the IF tones into the IM3 bins. The runs therefore settle for
* 400 ns in place of the mixer bench's 25 ns, and keep the last 105 ns.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* two tones at each level, dBm a tone
foreach level 40 34 28
  alterparam pin=-{$level}
  reset
  save v(rfp) v(rfn) v(ifp) v(ifn)
  tran 5p 500n 395n 10p
  let rfp = v(rfp)
  let rfn = v(rfn)
  let ifp = v(ifp)
  let ifn = v(ifn)
  linearize rfp rfn ifp ifn
  wrdata twotone_m{$level}.txt rfp rfn ifp ifn
end

* first tone alone at the highest level, for the floor of the IM3 bins
alterparam second=0
reset
save v(rfp) v(rfn) v(ifp) v(ifn)
tran 5p 500n 395n 10p
let rfp = v(rfp)
let rfn = v(rfn)
let ifp = v(ifp)
let ifn = v(ifn)
linearize rfp rfn ifp ifn
wrdata twotone_floor.txt rfp rfn ifp ifn
.endc

.end
