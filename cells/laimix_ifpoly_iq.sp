* ----------------------------------------------------------------------------
* laimix_ifpoly_iq.sp   IF polyphase, sideband swap and output stage
* ----------------------------------------------------------------------------

.subckt laimix_ifpoly_iq OUTIP OUTIN OUTQP OUTQN TEST SB VBN IFP IFN ATP ATN VDD VSS

* ---------------------------------------------------------------- control inverters

XSBP   SBB   SB   VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSBN   SBB   SB   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTIP   TESTB TEST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTIN   TESTB TEST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- sideband switches

* The switches sit ahead of the followers, on the IF nodes at VDD - 0.42 V,
* where a PMOS conducts at every corner. There they only feed a follower
* gate, so their resistance costs no gain and little phase (3.5 degrees at
* 100 MHz at ss_cold, the same in both paths). Behind the followers it would
* add to the polyphase's source impedance. 8 / 0.15 um, about 0.65 kohm at
* tt and 1.9 kohm at ss_cold. The I pairs are held straight, so every node
* of both paths carries one conducting and one idle switch.
XSTRAIGHT_IP OUTIP VSS input_ip VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XSTRAIGHT_IN OUTIN VSS input_in VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XCROSS_IP    OUTIP VDD input_in VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XCROSS_IN    OUTIN VDD input_ip VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XSTRAIGHT_QP OUTQP SB  input_qp VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XSTRAIGHT_QN OUTQN SB  input_qn VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XCROSS_QP    OUTQP SBB input_qn VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XCROSS_QN    OUTQN SBB input_qp VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* ---------------------------------------------------------------- input followers

* lvt, 12 x 5 um at 0.5 mA (10 unit sinks). The output impedance, about
* 110 ohm at tt, is the polyphase's source impedance and tilts its response
* down towards 100 MHz, so the followers are wider than laimix_ifbuf's.
XF_IP VDD input_ip stage0_ip VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XF_IN VDD input_in stage0_in VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XF_QP VDD input_qp stage0_qp VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XF_QN VDD input_qn stage0_qn VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

XSINK_IP stage0_ip VBN VSS VSS sky130_fd_pr__nfet_01v8 w=75 l=1.8 nf=10 ad=10.88 as=13.05 pd=77.9 ps=93.48
XSINK_IN stage0_in VBN VSS VSS sky130_fd_pr__nfet_01v8 w=75 l=1.8 nf=10 ad=10.88 as=13.05 pd=77.9 ps=93.48
XSINK_QP stage0_qp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=75 l=1.8 nf=10 ad=10.88 as=13.05 pd=77.9 ps=93.48
XSINK_QN stage0_qn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=75 l=1.8 nf=10 ad=10.88 as=13.05 pd=77.9 ps=93.48

* ---------------------------------------------------------------- polyphase

* Each output takes its resistor from its own input and its capacitor from
* the input a quarter period behind, so the sequence with Q leading I passes
* and the other is nulled at each stage's pole. Poles at 16, 32, 63 and
* 125 MHz hold 40 dB from 20 to 100 MHz over RC from 0.72 to 1.34 of typical.
* Every resistor is 16.3 um long, and halving the width doubles the
* impedance from stage to stage. The 16 MHz pole sits in the second stage.
* In the first it would take 10 pF, and with the followers' output
* impedance the band would tilt by about 1.2 dB.

* stage 1, 1 kohm, 32 MHz
* Each capacitor is three units, since the MIM generator stops at 30 um.
XR1_IP stage0_ip stage1_ip VSS sky130_fd_pr__res_high_po_5p73 l=16.3
XR1_QP stage0_qp stage1_qp VSS sky130_fd_pr__res_high_po_5p73 l=16.3
XR1_IN stage0_in stage1_in VSS sky130_fd_pr__res_high_po_5p73 l=16.3
XR1_QN stage0_qn stage1_qn VSS sky130_fd_pr__res_high_po_5p73 l=16.3
XC1_IP_1 stage1_ip stage0_qn sky130_fd_pr__cap_mim_m3_1 w=30 l=27.66
XC1_IP_2 stage1_ip stage0_qn sky130_fd_pr__cap_mim_m3_1 w=30 l=27.66
XC1_IP_3 stage1_ip stage0_qn sky130_fd_pr__cap_mim_m3_1 w=30 l=27.66
XC1_QP_1 stage1_qp stage0_ip sky130_fd_pr__cap_mim_m3_1 w=30 l=27.66
XC1_QP_2 stage1_qp stage0_ip sky130_fd_pr__cap_mim_m3_1 w=30 l=27.66
XC1_QP_3 stage1_qp stage0_ip sky130_fd_pr__cap_mim_m3_1 w=30 l=27.66
XC1_IN_1 stage1_in stage0_qp sky130_fd_pr__cap_mim_m3_1 w=30 l=27.66
XC1_IN_2 stage1_in stage0_qp sky130_fd_pr__cap_mim_m3_1 w=30 l=27.66
XC1_IN_3 stage1_in stage0_qp sky130_fd_pr__cap_mim_m3_1 w=30 l=27.66
XC1_QN_1 stage1_qn stage0_in sky130_fd_pr__cap_mim_m3_1 w=30 l=27.66
XC1_QN_2 stage1_qn stage0_in sky130_fd_pr__cap_mim_m3_1 w=30 l=27.66
XC1_QN_3 stage1_qn stage0_in sky130_fd_pr__cap_mim_m3_1 w=30 l=27.66

* stage 2, 2 kohm, 16 MHz, three units a capacitor
XR2_IP stage1_ip stage2_ip VSS sky130_fd_pr__res_high_po_2p85 l=16.3
XR2_QP stage1_qp stage2_qp VSS sky130_fd_pr__res_high_po_2p85 l=16.3
XR2_IN stage1_in stage2_in VSS sky130_fd_pr__res_high_po_2p85 l=16.3
XR2_QN stage1_qn stage2_qn VSS sky130_fd_pr__res_high_po_2p85 l=16.3
XC2_IP_1 stage2_ip stage1_qn sky130_fd_pr__cap_mim_m3_1 w=30 l=27.32
XC2_IP_2 stage2_ip stage1_qn sky130_fd_pr__cap_mim_m3_1 w=30 l=27.32
XC2_IP_3 stage2_ip stage1_qn sky130_fd_pr__cap_mim_m3_1 w=30 l=27.32
XC2_QP_1 stage2_qp stage1_ip sky130_fd_pr__cap_mim_m3_1 w=30 l=27.32
XC2_QP_2 stage2_qp stage1_ip sky130_fd_pr__cap_mim_m3_1 w=30 l=27.32
XC2_QP_3 stage2_qp stage1_ip sky130_fd_pr__cap_mim_m3_1 w=30 l=27.32
XC2_IN_1 stage2_in stage1_qp sky130_fd_pr__cap_mim_m3_1 w=30 l=27.32
XC2_IN_2 stage2_in stage1_qp sky130_fd_pr__cap_mim_m3_1 w=30 l=27.32
XC2_IN_3 stage2_in stage1_qp sky130_fd_pr__cap_mim_m3_1 w=30 l=27.32
XC2_QN_1 stage2_qn stage1_in sky130_fd_pr__cap_mim_m3_1 w=30 l=27.32
XC2_QN_2 stage2_qn stage1_in sky130_fd_pr__cap_mim_m3_1 w=30 l=27.32
XC2_QN_3 stage2_qn stage1_in sky130_fd_pr__cap_mim_m3_1 w=30 l=27.32

* stage 3, 4 kohm, 63 MHz
XR3_IP stage2_ip stage3_ip VSS sky130_fd_pr__res_high_po_1p41 l=16.3
XR3_QP stage2_qp stage3_qp VSS sky130_fd_pr__res_high_po_1p41 l=16.3
XR3_IN stage2_in stage3_in VSS sky130_fd_pr__res_high_po_1p41 l=16.3
XR3_QN stage2_qn stage3_qn VSS sky130_fd_pr__res_high_po_1p41 l=16.3
XC3_IP stage3_ip stage2_qn sky130_fd_pr__cap_mim_m3_1 w=17.54 l=17.54
XC3_QP stage3_qp stage2_ip sky130_fd_pr__cap_mim_m3_1 w=17.54 l=17.54
XC3_IN stage3_in stage2_qp sky130_fd_pr__cap_mim_m3_1 w=17.54 l=17.54
XC3_QN stage3_qn stage2_in sky130_fd_pr__cap_mim_m3_1 w=17.54 l=17.54

* stage 4, 8 kohm, 125 MHz
XR4_IP stage3_ip stage4_ip VSS sky130_fd_pr__res_high_po_0p69 l=16.3
XR4_QP stage3_qp stage4_qp VSS sky130_fd_pr__res_high_po_0p69 l=16.3
XR4_IN stage3_in stage4_in VSS sky130_fd_pr__res_high_po_0p69 l=16.3
XR4_QN stage3_qn stage4_qn VSS sky130_fd_pr__res_high_po_0p69 l=16.3
XC4_IP stage4_ip stage3_qn sky130_fd_pr__cap_mim_m3_1 w=8.65  l=8.65
XC4_QP stage4_qp stage3_ip sky130_fd_pr__cap_mim_m3_1 w=8.65  l=8.65
XC4_IN stage4_in stage3_qp sky130_fd_pr__cap_mim_m3_1 w=8.65  l=8.65
XC4_QN stage4_qn stage3_in sky130_fd_pr__cap_mim_m3_1 w=8.65  l=8.65

* ---------------------------------------------------------------- output amplifier

* Only the I outputs are read. A load on the Q outputs leaves the I outputs
* unchanged (checked with 1 pF on each), so the Q outputs need no dummy.

* PMOS bias, one unit sink into 5 / 1 um fingers at 10 uA, 6:1 into the tail
XSINK_PBIAS pbias VBN   VSS VSS sky130_fd_pr__nfet_01v8     w=7.5 l=1.8 nf=1  ad=2.175 as=2.175 pd=15.58 ps=15.58
XPBIAS      pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25  l=1   nf=5  ad=4.35  as=4.35  pd=31.74 ps=31.74
XTAIL       tail  pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=150 l=1   nf=30 ad=21.75 as=23.2  pd=158.7 ps=169.3

* PMOS pair straight on the polyphase outputs, which sit at the followers'
* level (0.44 V at ss_cold), too low for an NMOS pair. Being DC-coupled, it
* puts no bias resistor on the 8 kohm stage. 4 x 5 / 0.35 um at 0.15 mA
* each, about 33 fF of gate on the last stage. The pair on IN drives IFP, so
* the stage does not invert.
XPAIR_P drain_p stage4_in tail VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XPAIR_N drain_n stage4_ip tail VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* 3 kohm loads, a gain near 3 at tt with the drains about 0.4 V up
XLOAD_P drain_p VSS VSS sky130_fd_pr__res_high_po_1p41 l=11.8
XLOAD_N drain_n VSS VSS sky130_fd_pr__res_high_po_1p41 l=11.8

* AC coupling onto a shared gate bias
* 1.8 pF and 50 kohm, a 1.8 MHz corner. The DC offset of the core, the input
* followers and the pair stops here, so the output followers alone set the
* IF offset.
XCOUPLE_P drain_p gate_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCOUPLE_N drain_n gate_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XBIAS_P   gate_p  bias VSS sky130_fd_pr__res_high_po_0p35 l=49.21
XBIAS_N   gate_n  bias VSS sky130_fd_pr__res_high_po_0p35 l=49.21

* gate bias at 0.77 VDD, near the IF node level, so IFP/IFN sit where
* laimix_ifbuf puts them. 40 kohm, 45 uA at tt.
XDIVIDER_TOP    VDD  bias VSS sky130_fd_pr__res_high_po_0p35 l=8.27
XDIVIDER_BOTTOM bias VSS  VSS sky130_fd_pr__res_high_po_0p35 l=29.94
XBIAS_DECAP     bias VSS  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ---------------------------------------------------------------- output followers

* laimix_ifbuf's follower at 0.5 mA (10 unit sinks), enough for the 1 pF IF
* load at 100 MHz and the tester pin at 20 MHz
XOUT_P VDD gate_p IFP VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XOUT_N VDD gate_n IFN VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

XSINK_OUT_P IFP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=75 l=1.8 nf=10 ad=10.88 as=13.05 pd=77.9 ps=93.48
XSINK_OUT_N IFN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=75 l=1.8 nf=10 ad=10.88 as=13.05 pd=77.9 ps=93.48

* ---------------------------------------------------------------- tester transmission gates

* laimix_ifbuf's gates
XTGPN IFP TEST  ATP VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XTGPP IFP TESTB ATP VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7  pd=50.32 ps=62.9
XTGNN IFN TEST  ATN VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XTGNP IFN TESTB ATN VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7  pd=50.32 ps=62.9

.ends laimix_ifpoly_iq
