* ----------------------------------------------------------------------------
* laimix_replica.sp   replica bias loop for the triode loads
* ----------------------------------------------------------------------------

.subckt laimix_replica IREF VBN VBCG VBO VBL VDD VSS

* ---- Reference mirror ------------------------------------------------------

* IREF diode, 2 unit fingers (7.5 / 1.8 um) at 100 uA with its gate on IREF.
* Its cascode is a common-gate replica at 5 uA/um on VBCG, so the diode's
* drain sits at the RF-node level (about 0.45 V) like every sink it feeds.
XDIODE_CASC IREF        VBCG diode_drain VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9   as=4.35 pd=21.16 ps=31.74
XDIODE      diode_drain IREF VSS         VSS sky130_fd_pr__nfet_01v8 w=15 l=1.8  nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16

* start-up path for IREF while VBCG is still low and the cascode cannot
* conduct. It is off in operation, where VBCG sits at least 0.26 V above IREF.
XSTART diode_drain VBCG IREF IREF sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* about 11 kohm into the sink gate line, a low-pass with its 8 pF of gates
XFILTER IREF VBN VSS sky130_fd_pr__res_high_po_0p35 l=10

* ---- Common-gate bias ------------------------------------------------------

* 1/12 of a core common-gate device at 100 uA on 4.4 kohm, so the RF nodes
* sit at about 0.45 V and follow the resistor corner
XCG_REPLICA VBCG VBCG cg_source VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XCG_RES cg_source VSS VSS sky130_fd_pr__res_high_po_1p41 l=17.8

* 1.8 pF holds the common-gate gates still at the RF
XCG_DECAP VBCG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* PMOS bias, 1 unit sink (50 uA) into 10 fingers of 5 / 2 um, copied 2:1 into
* VBCG. L = 2 um keeps that copy within a few percent for V_sd of 0.3 to 0.9 V.
XSINK_PBIAS pbias VBN   VSS VSS sky130_fd_pr__nfet_01v8     w=7.5 l=1.8 nf=1  ad=2.175 as=2.175 pd=15.58 ps=15.58
XPBIAS      pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50  l=2   nf=10 ad=7.25  as=8.7   pd=52.9  ps=63.48
XCG_SOURCE  VBCG  pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=2   nf=20 ad=14.5  as=15.95 pd=105.8 ps=116.4

* ---- Reference drop --------------------------------------------------------

* 4.2 kohm from VDD at 100 uA (2 unit fingers), 0.42 V at tt. The core
* loads set the mixer's IM3, and it rises steeply as their drop nears the
* triode edge, so the drop sits 30 mV under the first cut's 0.45 V for about
* 1 dB of gain.
XREF_RES VDD reference VSS sky130_fd_pr__res_high_po_1p41 l=17.15
XREF_CASC reference      VBCG reference_sink VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9   as=4.35 pd=21.16 ps=31.74
XREF_SINK reference_sink VBN  VSS            VSS sky130_fd_pr__nfet_01v8 w=15 l=1.8  nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16

* ---- Replica load ----------------------------------------------------------

* 1/8 of a core load (2 x 10 / 2.5 um) at 150 uA (3 unit fingers). The cascode
* holds the sink at the core sinks' V_ds, so the current is 1/8 of theirs.
XLOAD      replica      VBL  VDD          VDD sky130_fd_pr__pfet_01v8_lvt w=20   l=2.5    nf=2 ad=2.9  as=5.8  pd=20.58 ps=41.16
XLOAD_CASC replica      VBCG replica_sink VSS sky130_fd_pr__nfet_01v8     w=30   l=0.15 nf=6 ad=4.35 as=5.8  pd=31.74 ps=42.32
XLOAD_SINK replica_sink VBN  VSS          VSS sky130_fd_pr__nfet_01v8     w=22.5 l=1.8  nf=3 ad=4.35 as=4.35 pd=31.16 ps=31.16

* ---- Level shift -----------------------------------------------------------

* followers at 50 uA (1 unit finger each). 20 / 0.5 um shifts by about 0.8 V
* at ss_cold and still leaves the sinks 0.1 V above V_dsat there.
XSHIFT_REP VDD               replica   replica_shifted   VSS sky130_fd_pr__nfet_01v8 w=20  l=0.5 nf=4 ad=2.9   as=4.35  pd=21.16 ps=31.74
XSHIFT_REF VDD               reference reference_shifted VSS sky130_fd_pr__nfet_01v8 w=20  l=0.5 nf=4 ad=2.9   as=4.35  pd=21.16 ps=31.74
XSINK_REP  replica_shifted   VBN       VSS               VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1.8 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XSINK_REF  reference_shifted VBN       VSS               VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1.8 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* ---- Loop amplifier --------------------------------------------------------

* tail of one 5 / 2 um finger, 5 uA. The low current keeps the loop's unity
* gain near 6 MHz at ss_cold, clear of the mirror and replica drain poles.
XTAIL tail pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input pair 40 / 4 um in moderate inversion. The replica side drives the
* mirror diode, so VBO rises when the replica drop is the smaller.
XIN_REP mirror replica_shifted   tail VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XIN_REF VBO    reference_shifted tail VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* mirror 40 / 8 um in weak inversion (V_dsat near 60 mV at ss_cold), so VBO
* reaches 0.07 V. The long L cuts the offset from the mirror's unequal V_ds.
XMIRROR     mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=8 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMIRROR_OUT VBO    mirror VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=8 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* ---- Start-up pull-down ----------------------------------------------------

* The load gates ride up with VDD during a supply ramp, and the 5 uA tail
* slews their 6.4 pF down at under 1 V/us. While the replica drain sits low
* the inverter turns on a pull-down on VBL, which lets go once the replica
* load carries the sink current. In operation the replica drain is 0.4 to
* 0.5 V below VDD and the pull-down gate sits at VSS, so the loop never sees
* it.

* inverter 1 / 1 um, regular threshold: about 10 fF on the replica drain, and
* the PMOS stays off at that V_sg (under 0.1 nA at ff_hot)
XSENSE_P pulldown replica VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSENSE_N pulldown replica VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 1 / 1 um sinks about 80 uA at ss_cold, 13 V/us on the load gates
XPULL VBL pulldown VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends laimix_replica
