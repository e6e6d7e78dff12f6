* laimix_ir LO drive: amplitude at the phase chains with 0.15 V at the pins

* ----------------------------------------------------------------------------
* tb_irlodrive.sp   least LO amplitude at the phase-chain inputs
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

.param alo=0.15 flo=1410e6

* mixing mode, no RF; the LO starts from the idle state
VTEST test  0 0
VPOL  lopol 0 0
VSB   sb    0 0
VRFP  rfsp  0 0
VRFN  rfsn  0 0
VLOP  losp  0 sin(0 {alo}  {flo})
VLON  losn  0 sin(0 {-alo} {flo})

XDUT vdd 0 rfp rfn lop lon ifp ifn atp atn iref test lopol sb laimix_ir

.control
set num_threads=1
option numdgt=8
let least = 1e3

* LO frequencies in MHz: the ends of the range and the LO of each band
foreach lo 508 591 1410 1532
  alterparam flo={$lo}e6
  reset
  save v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)
  tran 5p 40n 0 20p

  * peak amplitude of each chain input over the last 20 ns
  * A failed measure keeps its old value, so each starts from one that
  * reads as a negative amplitude.
  foreach node loip loin loqp loqn
    let top = -1e3
    let bottom = 1e3
    meas tran top max v(xdut.{$node}) from=20n to=40n
    meas tran bottom min v(xdut.{$node}) from=20n to=40n
    let amplitude = (top - bottom) / 2 * 1000
    echo "lo_drive_{$lo}_{$node}_mv = $&amplitude"
    if amplitude < least
      let least = amplitude
    end
  end
end

echo "lo_drive_min_mv = $&least"
.endc

.end
