* ----------------------------------------------------------------------------
* laimix_core_iq.sp   image-reject core: split input, two quads, loads
* ----------------------------------------------------------------------------

.subckt laimix_core_iq RFP RFN VBN VBCG GIP GIN GQP GQN OUTIP OUTIN OUTQP OUTQN VBL VDD VSS

XIN RFP RFN CSPI CSPQ CSNI CSNQ VBN VBCG VSS laimix_input_iq
XQI CSPI CSNI GIP GIN OUTIP OUTIN VSS       laimix_quad_iq
XQQ CSPQ CSNQ GQP GQN OUTQP OUTQN VSS       laimix_quad_iq
XLI OUTIP OUTIN VBL VDD                     laimix_load_iq
XLQ OUTQP OUTQN VBL VDD                     laimix_load_iq

* estimated wire loads inside the core, until it is drawn
* common sources as in laimix, IF nodes at half, since each path's quad and
* loads are half as wide
CWCSPI CSPI VSS 15f
CWCSPQ CSPQ VSS 15f
CWCSNI CSNI VSS 15f
CWCSNQ CSNQ VSS 15f
CWOIP  OUTIP VSS 15f
CWOIN  OUTIN VSS 15f
CWOQP  OUTQP VSS 15f
CWOQN  OUTQN VSS 15f

.ends laimix_core_iq
