* ------------------------------------------------------------------------------
* channel.spice : telcharge readout channel, CSA to ADC driver
* ------------------------------------------------------------------------------
.param cinj_side = 2.6u
.param rzl_len = 1938u czl_side = 57.7u

* One bias cell and one filter block serve a whole array of pixels; a lone
* channel is one pixel on its own copy of each.
.subckt channel in inj out tp1 tp0 vdd vss
Xloops in   inj  out  tp1  tp0  vdd  vss  csa  csa  pz   pz   sk1  sk1  sk2  sk2  channel_loops
.ends channel

.subckt pixel in inj out tp1 tp0 vbp vcp vcn vbn vref vrefpz vgf vbpf vcnf vsnf vdd vss
Xloops in   inj  out  tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd vss
+      csa  csa  pz   pz   sk1  sk1  sk2  sk2  pixel_loops
.ends pixel

* ==============================================================================
* Blocks, with each amplifier's output and feedback side as separate ports
* ==============================================================================
* Each pair (csa csafb, pz pzfb, sk1d sk1, sk2d sk2) is joined in the channel
* above and opened by the stability bench.
.subckt channel_loops in inj out tp1 tp0 vdd vss csa csafb pz pzfb sk1d sk1 sk2d sk2
Xbias  vbp  vcp  vcn  vbn  vref vrefpz vgf vdd vss  bias
Xfilt  vbp  vbpf vcnf vsnf vdd  vss  filter
Xpix   in   inj  out  tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd vss
+      csa  csafb pz  pzfb sk1d sk1  sk2d sk2  pixel_loops
.ends channel_loops

.subckt pixel_loops in inj out tp1 tp0 vbp vcp vcn vbn vref vrefpz vgf vbpf vcnf vsnf vdd vss
+       csa csafb pz pzfb sk1d sk1 sk2d sk2
Xcore  in   csa  csafb pz   pzfb vref vrefpzl vgf vbpl vcp  vcn  vbpf vcnf vsnf vdd  vss  core
Xshp   pz   sk1  sk1d sk2  sk2d tp1  tp0  vbn  vdd  vss  shaper
Xbuf   sk2  out  vbn  vdd  vss  buffer

* ---- test injection, 10.5 fF, so 40000 e- is a 0.61 V step -------------------
XCinj  in   inj  cap_cmim w={cinj_side} l={cinj_side}

* ---- local vrefpz filter, 1 Mohm and 5 pF -------------------------------------
* An overloaded pole-zero amplifier leaves its linear range and kicks its
* reference input. The kick stays on this capacitor instead of the shared
* line, and what the line brings from other pixels is filtered again here.
* Both matter because the pole-zero stage multiplies its reference by about 11.
* One device, to be folded when drawn. As four segments, the nets between them
* kept sixteen pixels' operating point from converging at ss_cold.
XRzl   vrefpz  vrefpzl vss  rppd w=0.5u l={rzl_len}
XCzl   vrefpzl vss     cap_cmim w={czl_side} l={czl_side}

* ---- local vbp filter, 1 Mohm and 5 pF to vdd -------------------------------
* The pole-zero amplifier's output source hangs its gate on vbp, and its drain
* swings the whole supply in an overload. Sixteen pixels kicking the shared
* vbp together moved the bias cell's vgf and vref replicas and held the array
* in a 20 us relaxation oscillation after power-up. The kick now stays here.
XRbl   vbp     vbpl    vdd  rppd w=0.5u l={rzl_len}
XCbl   vbpl    vdd     cap_cmim w={czl_side} l={czl_side}

* ---- estimated wire loads -------------------------------------------------------
* between the cells only; the drawn cells' own wiring comes from their extraction
XWinj  inj  vss  cparasitic c=5f
XWpz   pz   vss  cparasitic c=40f
XWsk2  sk2  vss  cparasitic c=30f
XWout  out  vss  cparasitic c=50f
XWref  vref vss  cparasitic c=60f
XWrz   vrefpz vss cparasitic c=60f
XWgf   vgf  vss  cparasitic c=150f
.ends pixel_loops
