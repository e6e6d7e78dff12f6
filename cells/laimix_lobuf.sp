* ----------------------------------------------------------------------------
* laimix_lobuf.sp   limiting LO buffer with static override
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- one phase

.subckt laimix_lophase IN FORCE TEST TESTB OUT Y FB VDD VSS

* on-chip AC coupling
* 20 x 20 um MIM, about 0.8 pF, large against the input stage's gate so the
* divider loses little LO swing
XCC IN X sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* self-biased input inverter
* lvt on both sides. With regular devices the trip point at ss_cold leaves both
* in weak inversion near 2 uA, and the stage loses 6 dB at 1.41 GHz. At 100 uA
* (ss_cold) to 630 uA (ff_hot) it gains 15 to 17 dB there, so an LO of 0.15 V
* peak still drives Y far past the limiting stage's offset.
XI1N Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XI1P Y X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* feedback resistor
* res_high_po, about 20 kohm at tt: with the coupling capacitor it sets a pole
* near 10 MHz, far below the LO and the inverter's own pole, so the loop stays
* single-pole. A supply ramp charges the coupling capacitor through it, and the
* drop holds Y above the trip point while the supply rises. At 100 kohm that
* drop (about 80 mV at 1.6 V/us) beat the offset below, and in 13 of 300
* mismatch samples at ss_cold a quad gate was still low at the ramp's end.
* A MOS resistor here rectifies the rail-to-rail swing at Y and moves the bias
* off the trip point.
XRF FB X VSS sky130_fd_pr__res_high_po_0p35 l=20

* limiting inverter with an offset trip point
* Its trip point sits 60 to 85 mV above the self-bias point of Y, about ten
* sigma of mismatch, so with no LO Z rests high and both quad gates are held
* high. The offset comes from a regular NMOS against the lvt input stage and a
* stronger PMOS ratio. A ratio of lvt devices alone that gives 60 mV at ss_cold
* gives 140 mV at ff_hot, where the longer high state costs gain.
XI2N Z Y VSS VSS sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XI2P Z Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* override mux, NAND-NAND
* TEST high selects FORCE and TEST low selects the LO chain, so either rail can
* be forced whatever the chain does. The LO path is sized up to keep its edges
* short, and the static FORCE path is minimum size.
XS1P  SL  Z     VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1PB SL  TESTB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1N  SL  Z     S1  VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS1NB S1  TESTB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

XS2P  SF  FORCE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2PT SF  TEST  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2N  SF  FORCE S2  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2NT S2  TEST  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

XS3P  M   SL    VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS3PF M   SF    VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS3N  M   SL    S3  VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS3NF S3  SF    VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* make-before-break drivers
* The pre-driver falls fast and rises slowly, and the driver rises fast and
* falls slowly, so each quad gate is high before its partner has fallen past
* the switch's turn-on level (about one lvt threshold above the common source).
* The pre-driver's PMOS is widened to take back the longer high state that the
* limiting stage's offset gives Z. At 8 um the extra overlap cost 1 dB at
* ss_cold and left gain_flatness 0.1 dB inside its limit.
XD1N D M VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XD1P D M VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XD2N OUT D VSS VSS sky130_fd_pr__nfet_01v8 w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XD2P OUT D VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7  pd=50.32 ps=62.9

.ends laimix_lophase

* ---------------------------------------------------------------- LO buffer

.subckt laimix_lobuf LOP LON TEST LOPOL GP GN LOP_Y LOP_FB LON_Y LON_FB VDD VSS

* control inverters
XTN  TESTB  TEST  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP  TESTB  TEST  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPN  LOPOLB LOPOL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP  LOPOLB LOPOL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phases: GP forced to LOPOL low, GN to LOPOL high
XP LOP LOPOLB TEST TESTB GP LOP_Y LOP_FB VDD VSS laimix_lophase
XN LON LOPOL  TEST TESTB GN LON_Y LON_FB VDD VSS laimix_lophase

.ends laimix_lobuf
