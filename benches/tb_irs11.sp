* laimix_ir input match: S11 over the three WMTS bands, every static state

* ----------------------------------------------------------------------------
* tb_irs11.sp   differential input match, TEST, SB and LOPOL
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

.param testv=1 sbv=0 polarity=0

* sources; no LO, so with TEST low every quad gate rests high
VTEST test  0 {testv*vdd}
VSB   sb    0 {sbv*vdd}
VPOL  lopol 0 {polarity*vdd}
VLOP  losp  0 0
VLON  losn  0 0
VRFP  rfsp  0 dc 0 ac 0.5
VRFN  rfsn  0 dc 0 ac 0.5 180

XDUT vdd 0 rfp rfn lop lon ifp ifn atp atn iref test lopol sb laimix_ir

.control
set num_threads=1
let worst = -1000

foreach state 100 101 110 111 000 001 010 011
  if $state = 100
    alterparam testv=1
    alterparam sbv=0
    alterparam polarity=0
  end
  if $state = 101
    alterparam testv=1
    alterparam sbv=0
    alterparam polarity=1
  end
  if $state = 110
    alterparam testv=1
    alterparam sbv=1
    alterparam polarity=0
  end
  if $state = 111
    alterparam testv=1
    alterparam sbv=1
    alterparam polarity=1
  end
  if $state = 000
    alterparam testv=0
    alterparam sbv=0
    alterparam polarity=0
  end
  if $state = 001
    alterparam testv=0
    alterparam sbv=0
    alterparam polarity=1
  end
  if $state = 010
    alterparam testv=0
    alterparam sbv=1
    alterparam polarity=0
  end
  if $state = 011
    alterparam testv=0
    alterparam sbv=1
    alterparam polarity=1
  end
  reset
  let stateworst = -1000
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
    if bandworst > stateworst
      let stateworst = bandworst
    end
  end
  * state digits: TEST, SB, LOPOL
  echo "s11_db_state$state = $&stateworst"
  if stateworst > worst
    let worst = stateworst
  end
end

echo "s11_worst_db = $&worst"
.endc

.end
