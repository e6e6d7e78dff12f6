* laimix start-up: supply ramps with and without the LO, LO removal and return

* ----------------------------------------------------------------------------
* tb_startup.sp   settling of bias and core nets in mixing mode
* ----------------------------------------------------------------------------

.include cells/laimix.sp

* LO of the 611 MHz band. Removal and return fall on whole LO periods, so the
* restored sine continues in phase and the cancelling sources are exact.
.param flo=591e6 alo=0.3 lo=0 tramp=200n
.param toff={1893/flo} tback={2780/flo} tshort={3962/flo} tlong={tramp+20u}
.csparam tlo={1/flo} tramp={tramp} toff={toff} tback={tback} tshort={tshort} tlong={tlong}

* supply and reference ramp together from zero
VDD   vdd   0 pwl(0 0 {tramp} {vdd})
IREF  0     iref pwl(0 0 {tramp} 100u)

* mixing mode
VTEST test  0 0
VPOL  lopol 0 0

* LO from zero, removed at toff and restored at tback
VLOP    losp     lop_off  sin(0 {lo*alo}  {flo})
VLOPOFF lop_off  lop_back sin(0 {-lo*alo} {flo} {toff})
VLOPON  lop_back 0        sin(0 {lo*alo}  {flo} {tback})
VLON    losn     lon_off  sin(0 {-lo*alo} {flo})
VLONOFF lon_off  lon_back sin(0 {lo*alo}  {flo} {toff})
VLONON  lon_back 0        sin(0 {-lo*alo} {flo} {tback})
RSLOP   losp     lop      50
RSLON   losn     lon      50

* RF ports at 0 V through the board DC blocks
RSRFP 0    rfbp 50
RSRFN 0    rfbn 50
CBRFP rfbp rfp  100p
CBRFN rfbn rfn  100p

XDUT vdd 0 rfp rfn lop lon ifp ifn atp atn iref test lopol laimix

* next IF stage and tester pins
CLIFP ifp 0 1p
CLIFN ifn 0 1p
CATP  atp 0 2p
RATP  atp 0 1meg
CATN  atn 0 2p
RATN  atn 0 1meg

.control
set num_threads=1

let periods = 16
let tavg    = periods * tlo
let samples = 1
let step    = tlo
let worst   = 0

set nets = ( vbl vbn vbcg lo_bias rfp rfn csp csn if_cm )

* ---- Runs ------------------------------------------------------------------

* Run 1 holds the LO absent, so it takes large steps over a long window and is
* sampled once an LO period. Run 2 carries the LO and is sampled 32 times a
* period.
foreach run 1 2
  if $run = 1
    alterparam lo=0
  else
    alterparam lo=1
    let samples = 32
    let step = tlo / samples
  end
  reset
  save v(xdut.vbl) v(xdut.vbn) v(xdut.vbcg) v(xdut.lop_y) v(xdut.lon_y)
  + v(rfp) v(rfn) v(xdut.xcore.csp) v(xdut.xcore.csn) v(ifp) v(ifn)
  if $run = 1
    tran $&step $&tlong 0 20n uic
  else
    tran $&step $&tshort 0 $&step uic
  end

  linearize v(xdut.vbl) v(xdut.vbn) v(xdut.vbcg) v(xdut.lop_y) v(xdut.lon_y)
  + v(rfp) v(rfn) v(xdut.xcore.csp) v(xdut.xcore.csn) v(ifp) v(ifn)
  let dt    = time[1] - time[0]
  let count = length(time)
  let stop  = time[count - 1]
  let width = periods * samples

  let vbl     = v(xdut.vbl)
  let vbn     = v(xdut.vbn)
  let vbcg    = v(xdut.vbcg)
  let lo_bias = (v(xdut.lop_y) + v(xdut.lon_y)) / 2
  let csp     = v(xdut.xcore.csp)
  let csn     = v(xdut.xcore.csn)
  let if_cm   = (v(ifp) + v(ifn)) / 2

  * segments of this run, each with its own origin and end
  if $run = 1
    set run_segments = ( ramp_nolo )
    let segment = 1
  else
    set run_segments = ( ramp_lo lo_removal lo_return )
    let segment = 2
  end

  foreach name $run_segments
    if segment = 1
      let origin = tramp
      let finish = stop
    end
    if segment = 2
      let origin = tramp
      let finish = toff
    end
    if segment = 3
      let origin = toff
      let finish = tback
    end
    if segment = 4
      let origin = tback
      let finish = stop
    end

    let begin_index = ceil(origin / dt)
    let end_index   = floor(finish / dt) - 1
    let relative    = time[begin_index, end_index] - origin
    let settle_segment = 0
    let window_short   = 0

    foreach net $nets
      * running mean over exactly the last 16 LO periods
      let wave  = {$net}
      let total = avg(wave) * (vector(count) + 1)
      let mean  = (total[width, count - 1] - total[0, count - 1 - width]) / width
      let part  = mean[begin_index - width, end_index - width]
      let final = part[length(part) - 1]

      * Last time outside 1 % of the final value. For a net that settles
      * near 0 V the band is held at 0.1 mV, the simulator's resolution there.
      let band = 0.01 * abs(final)
      if band lt 100u
        let band = 100u
      end
      let outside = abs(part - final) gt band
      let settle  = vecmax(relative * outside)
      if settle gt settle_segment
        let settle_segment = settle
      end

      * The window must hold half the settling time again and one averaging
      * length, or the final value may still be moving.
      if origin + 1.5 * settle + tavg gt finish
        let window_short = 1
      end

      let settle_us = settle * 1e6
      echo "{$name}_{$net}_v = $&final"
      echo "settle_{$name}_{$net}_us = $&settle_us"
    end

    * The segment's figure is read at its settling time, or past the end of
    * the run when a net was still moving, so that this measure fails and
    * voids the run.
    let elapsed_us = (time - origin) * 1e6
    let probe = origin + settle_segment
    if window_short
      let probe = 2 * stop
    end
    meas tran settle_{$name}_us find elapsed_us at=$&probe
    let segment_us = settle_{$name}_us
    if segment_us gt worst
      let worst = segment_us
    end
    let segment = segment + 1
  end
end

echo "settle_us = $&worst"
.endc

.end
