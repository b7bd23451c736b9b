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
* about 10 Mohm. The shared line then carries no pixel's signal, and its
* buffer sees none of the gates.
XMiso  vgfl vss  vgf  vgf  sg13_hv_pmos w=0.5u l=60u
.ends core
