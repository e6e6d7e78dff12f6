* ----------------------------------------------------------------------------
* laimix.sp   laimix top level and its loop-open and resistor-load variants
* ----------------------------------------------------------------------------

* bias, LO buffer and IF buffer around the core
.subckt laimix_periphery VDD VSS LOP LON IFP IFN ATP ATN IREF TEST LOPOL
+ VBN VBCG GP GN OUTP OUTN VBO VBL LOP_Y LOP_FB LON_Y LON_FB
XREP IREF VBN VBCG VBO VBL VDD VSS laimix_replica
XLO  LOP LON TEST LOPOL GP GN LOP_Y LOP_FB LON_Y LON_FB VDD VSS laimix_lobuf
XIF  OUTP OUTN TEST VBN IFP IFN ATP ATN VDD VSS laimix_ifbuf
.ends laimix_periphery

* wires between the blocks
* Estimated loads of the routing outside the drawn core: the pad lines to RFP
* and RFN, the LO lines from the buffer to the quad gates and the IF lines to
* the followers. The core's own wiring comes from its extraction.
.subckt laimix_wiring RFP RFN GP GN OUTP OUTN VSS
CWRFP  RFP  VSS 40f
CWRFN  RFN  VSS 40f
CWGP   GP   VSS 30f
CWGN   GN   VSS 30f
CWOUTP OUTP VSS 20f
CWOUTN OUTN VSS 20f
.ends laimix_wiring

* the mixer, every loop closed
.subckt laimix VDD VSS RFP RFN LOP LON IFP IFN ATP ATN IREF TEST LOPOL
XPER  VDD VSS LOP LON IFP IFN ATP ATN IREF TEST LOPOL
+     VBN VBCG GP GN OUTP OUTN VBL VBL LOP_Y LOP_Y LON_Y LON_Y laimix_periphery
XCORE RFP RFN VBN VBCG GP GN OUTP OUTN VBL VDD VSS laimix_core
XWIRE RFP RFN GP GN OUTP OUTN VSS laimix_wiring
.ends laimix

* the mixer with the replica loop and both LO self-bias loops brought out
* open, for loop-gain probes
.subckt laimix_open VDD VSS RFP RFN LOP LON IFP IFN ATP ATN IREF TEST LOPOL
+ VBO VBL LOP_Y LOP_FB LON_Y LON_FB
XPER  VDD VSS LOP LON IFP IFN ATP ATN IREF TEST LOPOL
+     VBN VBCG GP GN OUTP OUTN VBO VBL LOP_Y LOP_FB LON_Y LON_FB laimix_periphery
XCORE RFP RFN VBN VBCG GP GN OUTP OUTN VBL VDD VSS laimix_core
XWIRE RFP RFN GP GN OUTP OUTN VSS laimix_wiring
.ends laimix_open

* the mixer on res_high_po loads, for the load comparison
* laimix_core_res is never drawn, so it keeps the wire loads of the whole
* routing itself and takes no laimix_wiring.
.subckt laimix_resload VDD VSS RFP RFN LOP LON IFP IFN ATP ATN IREF TEST LOPOL
XPER  VDD VSS LOP LON IFP IFN ATP ATN IREF TEST LOPOL
+     VBN VBCG GP GN OUTP OUTN VBL VBL LOP_Y LOP_Y LON_Y LON_Y laimix_periphery
XCORE RFP RFN VBN VBCG GP GN OUTP OUTN VBL VDD VSS laimix_core_res
.ends laimix_resload
