* ----------------------------------------------------------------------------
* laimix_quad_iq.sp   NMOS switching quad of one image-reject path
* ----------------------------------------------------------------------------

.subckt laimix_quad_iq CSP CSN GP GN OUTP OUTN VSS

* GP high: XM1 and XM4 conduct, IF in phase with RF
* lvt, 8 x 4 um, half of laimix_quad at half its current, so the common
* source sits where it does in laimix and the common-gate half keeps its
* headroom
XM1 OUTP GP CSP VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XM2 OUTN GN CSP VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XM3 OUTP GN CSN VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XM4 OUTN GP CSN VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

.ends laimix_quad_iq
