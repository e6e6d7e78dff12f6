* laimix idle state: quad gates and core nets after a supply ramp, LO absent

* ----------------------------------------------------------------------------
* tb_idle.sp   LO buffer idle state in mixing mode
* ----------------------------------------------------------------------------

.include cells/laimix.sp

.param tramp=1u
.csparam tramp={tramp}

* supply and reference ramp from zero; TEST low, LO inputs terminated
VDD   vdd   0 pwl(0 0 {tramp} {vdd})
IREF  0     iref pwl(0 0 {tramp} 100u)
VTEST test  0 0
VPOL  lopol 0 0
RSLOP lop   0 50
RSLON lon   0 50
RSRFP rfp   rfbp 50
RSRFN rfn   rfbn 50
CBRFP rfbp  0 100p
CBRFN rfbn  0 100p
CLIFP ifp   0 1p
CLIFN ifn   0 1p

XDUT vdd 0 rfp rfn lop lon ifp ifn atp atn iref test lopol laimix

.control
set num_threads=1
save v(vdd) v(xdut.gp) v(xdut.gn) v(rfp) v(rfn) v(xdut.xcore.csp) v(xdut.xcore.csn) v(ifp) v(ifn)
tran 5n 6u 0 5n uic

* quad gates from the end of the ramp, as a fraction of VDD
* Samples before the ramp's end are lifted out of the minimum.
let gp = v(xdut.gp) / v(vdd)
let gn = v(xdut.gn) / v(vdd)
let higher = (gp + gn + abs(gp - gn)) / 2
let lower = (gp + gn - abs(gp - gn)) / 2
let pass = 2 * (time lt tramp)
let gate_lower_min = vecmin(lower + pass)
let gate_higher_min = vecmin(higher + pass)
echo "gate_lower_min_fraction = $&gate_lower_min"
echo "gate_higher_min_fraction = $&gate_higher_min"

* core nets at the end of the window
let last = length(time) - 1
let rf = (v(rfp)[last] + v(rfn)[last]) / 2
let cs = (v(xdut.xcore.csp)[last] + v(xdut.xcore.csn)[last]) / 2
let ifcm = (v(ifp)[last] + v(ifn)[last]) / 2
echo "rf_final_v = $&rf"
echo "cs_final_v = $&cs"
echo "if_common_final_v = $&ifcm"
.endc

.end
