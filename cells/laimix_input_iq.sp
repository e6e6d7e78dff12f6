* ----------------------------------------------------------------------------
* laimix_input_iq.sp   common-gate input split into I and Q halves
* ----------------------------------------------------------------------------

.subckt laimix_input_iq RFP RFN CSPI CSPQ CSNI CSNQ VBN VBCG VSS

* common-gate halves
* Each laimix common-gate device split in two 24 x 5 um halves with a common
* source and gate, so the input match is that of laimix and each quad gets
* 0.6 mA per side.
XCGPI CSPI VBCG RFP VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
XCGPQ CSPQ VBCG RFP VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
XCGNI CSNI VBCG RFN VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
XCGNQ CSNQ VBCG RFN VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54

* current sinks, those of laimix_input: 1.2 mA each
XSKP RFP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=180 l=1.8 nf=24 ad=26.1 as=28.27 pd=187 ps=202.5
XSKN RFN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=180 l=1.8 nf=24 ad=26.1 as=28.27 pd=187 ps=202.5

.ends laimix_input_iq
