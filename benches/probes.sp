* ----------------------------------------------------------------------------
* probes.sp   replay of the core's devices from net voltages
* ----------------------------------------------------------------------------
* Needs benches/replay.sp and a source on every c_ net: the copies of
* benches/copies.sp, or the recorded voltages of a companion deck. Device
* quantities are never read inside the mixer, because an extracted core
* renumbers its devices.

* switches: pair A on CSP, pair B on CSN
XRA1  c_outp c_gp     c_csp 0     replay_switch
XRA2  c_outn c_gn     c_csp 0     replay_switch
XRB1  c_outp c_gn     c_csn 0     replay_switch
XRB2  c_outn c_gp     c_csn 0     replay_switch

* common-gate devices and sinks
XRCP  c_csp  c_vbcg   c_rfp 0     replay_common_gate
XRCN  c_csn  c_vbcg   c_rfn 0     replay_common_gate
XRSP  c_rfp  c_vbn    0     0     replay_sink
XRSN  c_rfn  c_vbn    0     0     replay_sink

* replica loop amplifier's output device, whose V_dsat is the floor of VBL
XROTA c_vbl  c_mirror 0     0     replay_ota_output

* triode loads
XRLP  c_outp c_vbl    c_vdd c_vdd replay_load
XRLN  c_outn c_vbl    c_vdd c_vdd replay_load

* IF followers and their sinks
XRFP  c_vdd  c_outp   c_ifp 0     replay_follower
XRFN  c_vdd  c_outn   c_ifn 0     replay_follower
XRFSP c_ifp  c_vbn    0     0     replay_follower_sink
XRFSN c_ifn  c_vbn    0     0     replay_follower_sink
