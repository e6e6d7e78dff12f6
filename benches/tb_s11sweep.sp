* laimix input match: S11 from 400 MHz to 1.6 GHz, quad static

* ----------------------------------------------------------------------------
* tb_s11sweep.sp   differential input match against frequency
* ----------------------------------------------------------------------------

.include cells/laimix.sp
.include cells/laimix_replica.sp
.include cells/laimix_lobuf.sp
.include cells/laimix_ifbuf.sp
.include benches/fixture.sp

.param polarity=0

* sources; the tester applies no LO
VTEST test  0 {vdd}
VPOL  lopol 0 {polarity*vdd}
VLOP  losp  0 0
VLON  losn  0 0
VRFP  rfsp  0 dc 0 ac 0.5
VRFN  rfsn  0 dc 0 ac 0.5 180

XDUT vdd 0 rfp rfn lop lon ifp ifn atp atn iref test lopol laimix

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* Sweep 0 is a 10 MHz grid, and sweeps 1 to 3 take each band at 1 MHz so
* that every band edge is a point.
foreach polarity 0 1
  alterparam polarity=$polarity
  reset
  foreach sweep 0 1 2 3
    if $sweep = 0
      ac lin 121 400e6 1600e6
    end
    if $sweep = 1
      ac lin 7 608e6 614e6
    end
    if $sweep = 2
      ac lin 6 1395e6 1400e6
    end
    if $sweep = 3
      ac lin 6 1427e6 1432e6
    end
    let zin = (v(rfp) - v(rfn)) / (-i(vrfp))
    let s11 = db((zin - 100) / (zin + 100))
    wrdata s11sweep_{$polarity}_{$sweep}.txt s11
    let peak = vecmax(s11)
    echo "s11_peak_lopol{$polarity}_sweep{$sweep}_db = $&peak"
  end
end
.endc

.end
