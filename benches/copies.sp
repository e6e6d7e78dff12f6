* ----------------------------------------------------------------------------
* copies.sp   mixer net voltages copied to the replay nets
* ----------------------------------------------------------------------------
* For a deck that replays beside its own mixer instance XDUT. A sampled bench
* must not, because replay devices drawn in the same deck move the mixer's
* mismatch draws; benches/spice.py reads these lines to drive the replay nets
* of a companion deck instead.

BOUTP  c_outp   0 V=v(xdut.outp)
BOUTN  c_outn   0 V=v(xdut.outn)
BGP    c_gp     0 V=v(xdut.gp)
BGN    c_gn     0 V=v(xdut.gn)
BCSP   c_csp    0 V=v(xdut.xcore.csp)
BCSN   c_csn    0 V=v(xdut.xcore.csn)
BVBCG  c_vbcg   0 V=v(xdut.vbcg)
BVBN   c_vbn    0 V=v(xdut.vbn)
BRFP   c_rfp    0 V=v(rfp)
BRFN   c_rfn    0 V=v(rfn)
BVBL   c_vbl    0 V=v(xdut.vbl)
BMIR   c_mirror 0 V=v(xdut.xper.xrep.mirror)
BVDD   c_vdd    0 V=v(vdd)
BIFP   c_ifp    0 V=v(ifp)
BIFN   c_ifn    0 V=v(ifn)
