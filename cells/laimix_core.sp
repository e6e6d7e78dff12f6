* ----------------------------------------------------------------------------
* laimix_core.sp   mixer core: input pair, quad and loads
* ----------------------------------------------------------------------------

.subckt laimix_core RFP RFN VBN VBCG GP GN OUTP OUTN VBL VDD VSS

XIN   RFP RFN CSP CSN VBN VBCG VSS laimix_input
XQUAD CSP CSN GP GN OUTP OUTN VSS  laimix_quad
XLOAD OUTP OUTN VBL VDD            laimix_load

.ends laimix_core
