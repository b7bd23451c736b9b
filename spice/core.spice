* ------------------------------------------------------------------------------
* core.spice : CSA and pole-zero core, the drawn cell
* ------------------------------------------------------------------------------
.include csa.spice
.include pzc.spice

* csa and csafb are the CSA amplifier's output and its feedback side, pz and
* pzfb the same for the pole-zero amplifier. The channel joins each pair; the
* stability bench opens them.
.subckt core in csa csafb pz pzfb vref vrefpz vgf vbp vcp vcn vbpf vcnf vsnf vdd vss
Xcsa   in   csa  vref vbpf vcp  vcnf vsnf vdd  vss  csa_core
Xfb    in   csafb vgfl csa_fb
Xnet   csa  vgfl vg   pzfb vss  pzc_net
Xamp   vg   vrefpz pz vbp  vcp  vcn  vdd  vss  pzc_amp

* The reset and pole-zero gates follow the CSA output through their 9 pF of
* gate capacitance, so each pixel's vgfl hangs on the shared vgf through
* this pmos, 41 kohm at tt and 54 kohm at ss_cold (make isolation), which
* keeps the CSA's edges off the shared line. At 10 Mohm the gates followed
* the output for tens of microseconds, and the reset left a 0.28 %
* undershoot at 1 nA.
XMiso  vgfl vss  vgf  vgf  sg13_hv_pmos w=0.5u l=0.6u
.ends core
