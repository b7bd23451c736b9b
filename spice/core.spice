* ------------------------------------------------------------------------------
* core.spice : CSA and pole-zero core, the drawn cell
* ------------------------------------------------------------------------------
.include csa.spice
.include pzc.spice

* csa and csafb are the CSA amplifier's output and its feedback side, pz and
* pzfb the same for the pole-zero amplifier. The channel joins each pair; the
* stability bench opens them.
.subckt core in csa csafb pz pzfb vref vgf vbp vcp vcn vbpf vcnf vsnf vdd vss
Xcsa   in   csa  vref vbpf vcp  vcnf vsnf vdd  vss  csa_core
Xfb    in   csafb vgf csa_fb
Xnet   csa  vgf  vg   pzfb vss  pzc_net
Xamp   vg   vref pz   vbp  vcp  vcn  vdd  vss  pzc_amp
.ends core
