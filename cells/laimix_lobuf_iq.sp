* ----------------------------------------------------------------------------
* laimix_lobuf_iq.sp   quadrature LO buffer with static override
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- LO amplifier

.subckt laimix_loamp IN OUT VDD VSS

* on-chip AC coupling, as in laimix_lophase
XCC IN X sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* self-biased inverter
* Linear, not limiting. Any harmonic made ahead of the polyphase reaches the
* four outputs in the wrong phase order for a square wave, and the chains turn
* it into quadrature error. A limiting amplifier here gave 9 degrees at a
* 508 MHz LO. At 8 / 24 um (about 1.2 mA at tt) it drives the polyphase to
* 0.19 to 0.3 V, where its third harmonic stays near 1 %.
XAN OUT X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XAP OUT X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* feedback resistor, about 20 kohm, pole near 10 MHz with XCC
XRF OUT X VSS sky130_fd_pr__res_high_po_0p35 l=20

.ends laimix_loamp

* ---------------------------------------------------------------- phase amplifier

* The input stage of laimix_lophase again, one a phase after the polyphase.
* Its distortion is the same on all four phases and costs no quadrature, and
* its gain lifts the polyphase's 60 to 110 mV to at least 180 mV at the chain
* inputs at every corner.
.subckt laimix_lopamp IN OUT VDD VSS
XCC IN X sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XAN OUT X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XAP OUT X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XRF OUT X VSS sky130_fd_pr__res_high_po_0p35 l=20
.ends laimix_lopamp

* ---------------------------------------------------------------- polyphase stage

* Each output takes its own input through R and the next phase through C, so
* a sequence in which each phase lags the one before by 90 degrees passes and
* the other is notched at 1/(2 pi R C).
.subckt laimix_lopoly_stage A0 A1 A2 A3 B0 B1 B2 B3 VSS rl=1 cw=1
XR0 A0 B0 VSS sky130_fd_pr__res_high_po_2p85 l={rl}
XR1 A1 B1 VSS sky130_fd_pr__res_high_po_2p85 l={rl}
XR2 A2 B2 VSS sky130_fd_pr__res_high_po_2p85 l={rl}
XR3 A3 B3 VSS sky130_fd_pr__res_high_po_2p85 l={rl}
XC0 A1 B0 sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw}
XC1 A2 B1 sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw}
XC2 A3 B2 sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw}
XC3 A0 B3 sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw}
.ends laimix_lopoly_stage

* ---------------------------------------------------------------- LO buffer

.subckt laimix_lobuf_iq LOP LON TEST LOPOL SB GIP GIN GQP GQN LOIP LOIN LOQP LOQN VDD VSS

* control inverters
XTN  TESTB  TEST  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP  TESTB  TEST  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPN  LOPOLB LOPOL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP  LOPOLB LOPOL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN  SBB    SB    VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP  SBB    SB    VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LO amplifiers
XAMPP LOP AP VDD VSS laimix_loamp
XAMPN LON AN VDD VSS laimix_loamp

* common-mode load
* Each amplifier output carries a self-loaded and a cross-coupled inverter of
* 0.35 of the amplifier's width. Their currents cancel for the differential LO
* and add for the common mode, so the second harmonic that the amplifiers make
* in common mode sees a low impedance. At ss_cold the amplifiers are lopsided
* and make 23 % of second harmonic. Left in, it mixes with the LO in the
* phase amplifiers and gave 3 degrees of quadrature error. It drops to 9 %
* here, and the error to 0.6 degrees.
XCSPN AP AP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 ad=0.81 as=0.81 pd=6.18  ps=6.18
XCSPP AP AP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 ad=2.44 as=2.44 pd=17.38 ps=17.38
XCSNN AN AN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 ad=0.81 as=0.81 pd=6.18  ps=6.18
XCSNP AN AN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 ad=2.44 as=2.44 pd=17.38 ps=17.38
XCXPN AP AN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 ad=0.81 as=0.81 pd=6.18  ps=6.18
XCXPP AP AN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 ad=2.44 as=2.44 pd=17.38 ps=17.38
XCXNN AN AP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 ad=0.81 as=0.81 pd=6.18  ps=6.18
XCXNP AN AP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.35 ad=2.44 as=2.44 pd=17.38 ps=17.38

* polyphase
* Poles at 1532, 1060, 734 and 508 MHz, evenly spread on a log scale. R rises
* about 1.4 times a stage (1.0, 1.4, 1.95 and 2.75 kohm at tt) with C near
* 105 to 114 fF, so each stage loads the one before lightly. The first stage
* takes AP on phases 0 and 1 and AN on 2 and 3, and PQP lags PIP by 90
* degrees.
XS1 AP  AP  AN  AN  P10 P11 P12 P13 VSS laimix_lopoly_stage rl=7.51  cw=7.06
XS2 P10 P11 P12 P13 P20 P21 P22 P23 VSS laimix_lopoly_stage rl=11.02 cw=7.17
XS3 P20 P21 P22 P23 P30 P31 P32 P33 VSS laimix_lopoly_stage rl=15.84 cw=7.31
XS4 P30 P31 P32 P33 PIP PQP PIN PQN VSS laimix_lopoly_stage rl=22.86 cw=7.40

* phase amplifiers
XPAIP PIP LOIP VDD VSS laimix_lopamp
XPAIN PIN LOIN VDD VSS laimix_lopamp
XPAQP PQP LOQP VDD VSS laimix_lopamp
XPAQN PQN LOQN VDD VSS laimix_lopamp

* override decode
* A chain passes its FORCE to the gate while TEST is high. The quad not
* under test gets both gates high.
* FIP = LOPOLB or SB
XF1N1 FIP  LOPOL  F1  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF1N2 F1   SBB    VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF1P1 FIP  LOPOL  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF1P2 FIP  SBB    VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FIN = LOPOL or SB
XF2N1 FIN  LOPOLB F2  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF2N2 F2   SBB    VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF2P1 FIN  LOPOLB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF2P2 FIN  SBB    VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FQP = LOPOLB or SBB
XF3N1 FQP  LOPOL  F3  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF3N2 F3   SB     VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF3P1 FQP  LOPOL  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF3P2 FQP  SB     VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FQN = LOPOL or SBB
XF4N1 FQN  LOPOLB F4  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF4N2 F4   SB     VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF4P1 FQN  LOPOLB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF4P2 FQN  SB     VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase chains, Y and FB joined
XIP LOIP FIP TEST TESTB GIP YIP YIP VDD VSS laimix_lophase
XIN LOIN FIN TEST TESTB GIN YIN YIN VDD VSS laimix_lophase
XQP LOQP FQP TEST TESTB GQP YQP YQP VDD VSS laimix_lophase
XQN LOQN FQN TEST TESTB GQN YQN YQN VDD VSS laimix_lophase

.ends laimix_lobuf_iq
