* ----------------------------------------------------------------------------
* laimix_ifbuf.sp   IF source followers and tester mux
* ----------------------------------------------------------------------------

.subckt laimix_ifbuf OUTP OUTN TEST VBN IFP IFN ATP ATN VDD VSS

* source followers
* lvt, 8 x 5 um at 0.75 mA: the output sits about 0.8 V below the IF node at
* ss_cold, which leaves the sink 0.34 V. The current is set by the test mode, where
* the follower also drives the 2 pF tester pin, so at 0.5 mA the IF path pole
* falls below 200 MHz at hot corners.
XFP VDD OUTP IFP VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XFN VDD OUTN IFN VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* follower sinks, 15 unit fingers against the IREF diode: 0.75 mA
XSFP IFP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=112.5 l=1.8 nf=15 ad=17.4 as=17.4 pd=124.64 ps=124.64
XSFN IFN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=112.5 l=1.8 nf=15 ad=17.4 as=17.4 pd=124.64 ps=124.64

* TEST inverter
XTIP TESTB TEST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTIN TESTB TEST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tester transmission gates
* about 75 ohm on at mid-rail, so the 2 pF tester pin's own pole sits near
* 1 GHz and the test-mode IF path keeps its 200 MHz bar at hot corners
XTGPN IFP TEST  ATP VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XTGPP IFP TESTB ATP VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XTGNN IFN TEST  ATN VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XTGNP IFN TESTB ATN VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

.ends laimix_ifbuf
