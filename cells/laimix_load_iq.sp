* ----------------------------------------------------------------------------
* laimix_load_iq.sp   PMOS triode loads of one image-reject path
* ----------------------------------------------------------------------------

.subckt laimix_load_iq OUTP OUTN VBL VDD

* 8 x 10 / 2.5 um, half of laimix_load at half its current: the same current
* density, so the replica's VBL gives the same 0.42 V drop, and r_ds doubles
* so that each path keeps the per-path gain of laimix
XLP OUTP VBL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XLN OUTN VBL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

.ends laimix_load_iq
