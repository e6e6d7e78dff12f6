* ----------------------------------------------------------------------------
* laimix_core_res.sp   mixer core on res_high_po loads, for comparison
* ----------------------------------------------------------------------------

.subckt laimix_core_res RFP RFN VBN VBCG GP GN OUTP OUTN VBL VDD VSS

XIN   RFP RFN CSP CSN VBN VBCG VSS laimix_input
XQUAD CSP CSN GP GN OUTP OUTN VSS  laimix_quad

* 5.73 x 5.0 um, about 350 ohm: 1.2 mA gives the triode load's 0.42 V drop
* at tt; VBL is left unconnected
XRLP VDD OUTP VSS sky130_fd_pr__res_high_po_5p73 l=5.0
XRLN VDD OUTN VSS sky130_fd_pr__res_high_po_5p73 l=5.0

* estimated wire loads, as in laimix_core
CWRFP  RFP  VSS 60f
CWRFN  RFN  VSS 60f
CWCSP  CSP  VSS 25f
CWCSN  CSN  VSS 25f
CWOUTP OUTP VSS 40f
CWOUTN OUTN VSS 40f
CWGP   GP   VSS 50f
CWGN   GN   VSS 50f

.ends laimix_core_res
