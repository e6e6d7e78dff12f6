* ----------------------------------------------------------------------------
* laimix_load.sp   PMOS triode loads
* ----------------------------------------------------------------------------

.subckt laimix_load OUTP OUTN VBL VDD

* 16 x 10 / 2.5 um, 400 um2 for the load term of the IF offset. W/L = 64
* holds 1.2 mA inside triode at the replica's 0.42 V drop. The wider W/L = 80 sat closer
* to the triode edge at ss_cold, where its higher r_ds raised the 3 sigma IF
* offset to 24.7 mV.
XLP OUTP VBL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=2.5 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
XLN OUTN VBL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=2.5 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2

.ends laimix_load
