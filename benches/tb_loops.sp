* laimix loop stability: replica loop and LO self-bias loops

* ----------------------------------------------------------------------------
* tb_loops.sp   loop gain by double injection at each loop's ports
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

.param vac_replica=0 iac_replica=0 vac_lop=0 iac_lop=0 vac_lon=0 iac_lon=0

* test mode, LO source at 0 V
VTEST test  0 {vdd}
VPOL  lopol 0 0
VLOP  losp  0 0
VLON  losn  0 0
VRFP  rfsp  0 0
VRFN  rfsn  0 0

XDUT vdd 0 rfp rfn lop lon ifp ifn atp atn iref test lopol
+ replica_drive replica_load lop_drive lop_load lon_drive lon_load laimix_open

* probes: a voltage source from the driving port to the loaded port, and a
* current injected at the driving port
VIREPLICA replica_load replica_drive dc 0 ac {vac_replica}
IIREPLICA 0            replica_drive dc 0 ac {iac_replica}
VILOP lop_load     lop_drive     dc 0 ac {vac_lop}
IILOP 0            lop_drive     dc 0 ac {iac_lop}
VILON lon_load     lon_drive     dc 0 ac {vac_lon}
IILON 0            lon_drive     dc 0 ac {iac_lon}

.control
set num_threads=1

* Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)
foreach loop replica lop lon
  alterparam vac_{$loop} = 1
  alterparam iac_{$loop} = 0
  reset
  ac dec 40 1e3 20e9
  let tv = -v({$loop}_drive) / v({$loop}_load)
  set voltage_run = $curplot

  alterparam vac_{$loop} = 0
  alterparam iac_{$loop} = 1
  reset
  ac dec 40 1e3 20e9
  let ix = -i(vi{$loop})
  let ti = (1 - ix) / ix
  let tv = {$voltage_run}.tv
  let loopgain = (tv * ti - 1) / (tv + ti + 2)
  let magnitude = db(loopgain)
  let phase = 180 / pi * cph(loopgain)
  meas ac unity_{$loop} when magnitude=0 fall=1
  meas ac phase_{$loop} find phase at=unity_{$loop}
  let margin_{$loop} = 180 + phase_{$loop}
  let unity = unity_{$loop} / 1e6
  let dc_gain = magnitude[0]
  let margin = margin_{$loop}
  echo "{$loop}_dc_gain_db = $&dc_gain"
  echo "{$loop}_unity_mhz = $&unity"
  echo "{$loop}_phase_margin_deg = $&margin"
  set margin_{$loop} = "$&margin"
  alterparam iac_{$loop} = 0
end

* the worse of the two LO phases
* Each ac run opens a plot of its own, so the margins are carried as variables.
let lo_bias = $margin_lop
if $margin_lon < $margin_lop
  let lo_bias = $margin_lon
end
echo "lo_bias_phase_margin_deg = $&lo_bias"
.endc

.end
