* laimix compression testbench: one 1.43 GHz tone at a set level, 20 MHz IF

* ----------------------------------------------------------------------------
* tb_compression.sp   conversion gain against input level, for make compression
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

* pin is the available power of the source in dBm, into the matched 100 ohm
* differential input; make compression sweeps it with signoff's --at.
.param frf=1430e6 fif=20e6 alo=0.3
.param flo={frf-fif}
.param pin=-40
.param level={pin}
.param arf={sqrt(0.2*pwr(10, level/10))}
.param trelease=1n

* A large tone moves the bias and VBL, so the run is 200 ns longer than the
* mixer bench's: the gain is read over the last 100 ns and the 100 ns before
* must give the same gain. At ss_cold the loop is slowest and make
* compression runs it to 825 ns.
.param stop=425n
.csparam tstop={stop}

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

save v(rfp) v(rfn) v(ifp) v(ifn) v(rfsp) v(rfsn)
tran 5p $&tstop 0 10p
let rfp = v(rfp)
let rfn = v(rfn)
let ifp = v(ifp)
let ifn = v(ifn)
let rfsp = v(rfsp)
let rfsn = v(rfsn)
wrdata compression.txt rfp rfn ifp ifn rfsp rfsn
.endc

.end
