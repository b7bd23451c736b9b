* ------------------------------------------------------------------------------
* csa.spice : charge-sensitive amplifier, PMOS input, continuous reset
* ------------------------------------------------------------------------------
.subckt csa in out vref vgf vbpf vcp vcnf vsnf vdd vss
Xcore  in    out   vref  vbpf  vcp   vcnf  vsnf  vdd   vss   csa_core
Xfb    in    out   vgf   csa_fb
.ends csa

* ==============================================================================
* Amplifier: PMOS folded cascode with a PMOS follower
* ==============================================================================
.subckt csa_core in out vref vbpf vcp vcnf vsnf vdd vss

* ---- input pair and tail ------------------------------------------------------
XMtail tail  vbpf  vdd   vdd   sg13_hv_pmos w=200u  l=3u   ng=50    $ 50 tail units, 250 uA
XM1    f1    in    tail  tail  sg13_hv_pmos w=1000u l=0.5u ng=50    $ gm/Id 18 at 125 uA, Cgg 1.05 pF
XM2    f2    vref  tail  tail  sg13_hv_pmos w=1000u l=0.5u ng=50    $ matches M1, interdigitated

* ---- folding sinks ---------------------------------------------------------------
XMn1   f1    vsnf  vss   vss   sg13_hv_nmos w=112u  l=12u  ng=28    $ 28 sink units, 140 uA, leaves 15 uA per branch
XMn2   f2    vsnf  vss   vss   sg13_hv_nmos w=112u  l=12u  ng=28
XMc1   o1    vcnf  f1    vss   sg13_hv_nmos w=96u   l=2u   ng=8
XMc2   d2    vcnf  f2    vss   sg13_hv_nmos w=96u   l=2u   ng=8

* ---- PMOS cascode mirror load -------------------------------------------------
XMp1   s1    d2    vdd   vdd   sg13_hv_pmos w=12u   l=2u   ng=2
XMp2   s2    d2    vdd   vdd   sg13_hv_pmos w=12u   l=2u   ng=2
XMpc1  o1    vcp   s1    vdd   sg13_hv_pmos w=12u   l=1u   ng=2
XMpc2  d2    vcp   s2    vdd   sg13_hv_pmos w=12u   l=1u   ng=2
XCc    o1    vss   cap_cmim w=30u l=30u                              $ 1.35 pF dominant pole

* ---- PMOS follower into Cpz ----------------------------------------------------
XMfs   out   vbpf  vdd   vdd   sg13_hv_pmos w=32u   l=3u   ng=8     $ 8 tail units, 40 uA
XMf1   vss   o1    out   out   sg13_hv_pmos w=80u   l=0.5u ng=8     $ 1/gm near 2 kohm against 10 pF
.ends csa_core

* ==============================================================================
* Feedback: Cf and the subthreshold reset Mf
* ==============================================================================
.subckt csa_fb in out vgf
XCf    out   in    cap_cmim w=5.7u l=5.7u                            $ 49.6 fF, 20 mV/fC
XMf    in    vgf   out   out   sg13_hv_pmos w=2u    l=10u            $ 20 um2, about 2.6 % mismatch from the kit's 4.5 mV um
.ends csa_fb
