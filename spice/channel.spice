* ------------------------------------------------------------------------------
* channel.spice : telcharge readout channel, CSA to ADC driver
* ------------------------------------------------------------------------------
.param cinj_side = 2.6u

.subckt channel in inj out tp1 tp0 vdd vss
Xloops in   inj  out  tp1  tp0  vdd  vss  csa  csa  pz   pz   sk1  sk1  sk2  sk2  channel_loops
.ends channel

* ==============================================================================
* Blocks, with each amplifier's output and feedback side as separate ports
* ==============================================================================
* Each pair (csa csafb, pz pzfb, sk1d sk1, sk2d sk2) is joined in the channel
* above and opened by the stability bench.
.subckt channel_loops in inj out tp1 tp0 vdd vss csa csafb pz pzfb sk1d sk1 sk2d sk2
Xbias  vbp  vcp  vcn  vbn  vref vgf  vdd  vss  bias
Xfilt  vbp  vbpf vcnf vsnf vdd  vss  filter
Xcore  in   csa  csafb pz   pzfb vref vgf  vbp  vcp  vcn  vbpf vcnf vsnf vdd  vss  core
Xsk1   pz   sk1  sk1d tp1  tp0  vbn  vdd  vss  sk c1w=40.55u c1l=40.55u c2w=40.75u c2l=40.75u
Xsk2   sk1  sk2  sk2d tp1  tp0  vbn  vdd  vss  sk c1w=49.40u c1l=49.40u c2w=29.90u c2l=29.90u
Xbuf   sk2  out  vbn  vdd  vss  buffer

* ==============================================================================
* Test injection
* ==============================================================================
* 10.5 fF, so 40000 e- is a 0.61 V step
XCinj  in   inj  cap_cmim w={cinj_side} l={cinj_side}

* ==============================================================================
* Estimated wire loads
* ==============================================================================
* between the blocks only; the drawn core's own wiring comes from its extraction
XWinj  inj  vss  cparasitic c=5f
XWpz   pz   vss  cparasitic c=40f
XWsk1  sk1  vss  cparasitic c=30f
XWsk2  sk2  vss  cparasitic c=30f
XWout  out  vss  cparasitic c=50f
XWref  vref vss  cparasitic c=60f
XWgf   vgf  vss  cparasitic c=150f
.ends channel_loops
