* laimix input match: S11 over the three WMTS bands, quad static

* ----------------------------------------------------------------------------
* tb_s11.sp   differential input match in test mode
* ----------------------------------------------------------------------------

.include cells/laimix.sp
.include cells/laimix_input.sp
.include cells/laimix_quad.sp
.include cells/laimix_load.sp
.include cells/laimix_core.sp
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
let worst = -1000

foreach polarity 0 1
  alterparam polarity=$polarity
  reset
  let state = -1000
  foreach band 1 2 3
    if $band = 1
      ac lin 7 608e6 614e6
    end
    if $band = 2
      ac lin 6 1395e6 1400e6
    end
    if $band = 3
      ac lin 6 1427e6 1432e6
    end
    let zin = (v(rfp) - v(rfn)) / (-i(vrfp))
    let s11 = db((zin - 100) / (zin + 100))
    let bandworst = vecmax(s11)
    if bandworst > state
      let state = bandworst
    end
  end
  echo "s11_db_lopol$polarity = $&state"
  if state > worst
    let worst = state
  end
end

echo "s11_worst_db = $&worst"
.endc

.end
