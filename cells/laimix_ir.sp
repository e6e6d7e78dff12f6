* ----------------------------------------------------------------------------
* laimix_ir.sp   image-reject mixer top level
* ----------------------------------------------------------------------------

* wires between the blocks
* Estimated loads of the routing between blocks: the pad lines to RFP and RFN,
* the four LO lines to the quad gates and the four IF lines to the followers.
.subckt laimix_ir_wiring RFP RFN GIP GIN GQP GQN OUTIP OUTIN OUTQP OUTQN VSS
CWRFP  RFP   VSS 40f
CWRFN  RFN   VSS 40f
CWGIP  GIP   VSS 30f
CWGIN  GIN   VSS 30f
CWGQP  GQP   VSS 30f
CWGQN  GQN   VSS 30f
CWOIP  OUTIP VSS 20f
CWOIN  OUTIN VSS 20f
CWOQP  OUTQP VSS 20f
CWOQN  OUTQN VSS 20f
.ends laimix_ir_wiring

* the image-reject mixer, replica loop closed
.subckt laimix_ir VDD VSS RFP RFN LOP LON IFP IFN ATP ATN IREF TEST LOPOL SB
XREP  IREF VBN VBCG VBL VBL VDD VSS laimix_replica
XLO   LOP LON TEST LOPOL SB GIP GIN GQP GQN LOIP LOIN LOQP LOQN VDD VSS laimix_lobuf_iq
XCORE RFP RFN VBN VBCG GIP GIN GQP GQN OUTIP OUTIN OUTQP OUTQN VBL VDD VSS laimix_core_iq
XIF   OUTIP OUTIN OUTQP OUTQN TEST SB VBN IFP IFN ATP ATN VDD VSS laimix_ifpoly_iq
XWIRE RFP RFN GIP GIN GQP GQN OUTIP OUTIN OUTQP OUTQN VSS laimix_ir_wiring
.ends laimix_ir
