array bench: sixteen idle pixels on one bias and filter against a lone channel
.param il=50p tp1v=0 tp0v=0
.include ../spice/channel.spice
.include $ROOT/build/nodeset_array16.inc
.include $ROOT/build/nodeset_lone.inc

* vref hangs on its source through about a gigaohm, so the default current
* tolerance of 10 pA would leave its level uncertain by some 10 mV.
.options abstol=1e-12

* ---- supply and static peaking-time pins ----------------------------------
Vdd    vdd  0    {vdd}
Vtp1   tp1s 0    {tp1v*vdd}
Rtp1   tp1s tp1  1k
Vtp0   tp0s 0    {tp0v*vdd}
Rtp0   tp0s tp0  1k

* ---- lone channel on its own bias and filter ---------------------------------
Xlone  inl  injl outl tp1  tp0  vdd  0    channel
Cdetl  inl  0    3p
Nleakl inl  0    darkcurrent
Cadcl  outl 0    5p
Rinjl  injl 0    50

* ---- sixteen pixels on one bias and filter -----------------------------------
Xbias  vbp  vcp  vcn  vbn  vref vrefpz vgf vdd 0    bias
Xfilt  vbp  vbpf vcnf vsnf vdd  0    filter
Xp0    in0   inj0  out0  tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp1    in1   inj1  out1  tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp2    in2   inj2  out2  tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp3    in3   inj3  out3  tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp4    in4   inj4  out4  tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp5    in5   inj5  out5  tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp6    in6   inj6  out6  tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp7    in7   inj7  out7  tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp8    in8   inj8  out8  tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp9    in9   inj9  out9  tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp10   in10  inj10 out10 tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp11   in11  inj11 out11 tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp12   in12  inj12 out12 tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp13   in13  inj13 out13 tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp14   in14  inj14 out14 tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp15   in15  inj15 out15 tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel

* ---- detectors, injection sources and ADC inputs ------------------------------
Cdet0   in0   0    3p
Nleak0  in0   0    darkcurrent
Cadc0   out0  0    5p
Rinj0   inj0  0    50
Cdet1   in1   0    3p
Nleak1  in1   0    darkcurrent
Cadc1   out1  0    5p
Rinj1   inj1  0    50
Cdet2   in2   0    3p
Nleak2  in2   0    darkcurrent
Cadc2   out2  0    5p
Rinj2   inj2  0    50
Cdet3   in3   0    3p
Nleak3  in3   0    darkcurrent
Cadc3   out3  0    5p
Rinj3   inj3  0    50
Cdet4   in4   0    3p
Nleak4  in4   0    darkcurrent
Cadc4   out4  0    5p
Rinj4   inj4  0    50
Cdet5   in5   0    3p
Nleak5  in5   0    darkcurrent
Cadc5   out5  0    5p
Rinj5   inj5  0    50
Cdet6   in6   0    3p
Nleak6  in6   0    darkcurrent
Cadc6   out6  0    5p
Rinj6   inj6  0    50
Cdet7   in7   0    3p
Nleak7  in7   0    darkcurrent
Cadc7   out7  0    5p
Rinj7   inj7  0    50
Cdet8   in8   0    3p
Nleak8  in8   0    darkcurrent
Cadc8   out8  0    5p
Rinj8   inj8  0    50
Cdet9   in9   0    3p
Nleak9  in9   0    darkcurrent
Cadc9   out9  0    5p
Rinj9   inj9  0    50
Cdet10  in10  0    3p
Nleak10 in10  0    darkcurrent
Cadc10  out10 0    5p
Rinj10  inj10 0    50
Cdet11  in11  0    3p
Nleak11 in11  0    darkcurrent
Cadc11  out11 0    5p
Rinj11  inj11 0    50
Cdet12  in12  0    3p
Nleak12 in12  0    darkcurrent
Cadc12  out12 0    5p
Rinj12  inj12 0    50
Cdet13  in13  0    3p
Nleak13 in13  0    darkcurrent
Cadc13  out13 0    5p
Rinj13  inj13 0    50
Cdet14  in14  0    3p
Nleak14 in14  0    darkcurrent
Cadc14  out14 0    5p
Rinj14  inj14 0    50
Cdet15  in15  0    3p
Nleak15 in15  0    darkcurrent
Cadc15  out15 0    5p
Rinj15  inj15 0    50
.model darkcurrent leakage il={il}

.control
set num_threads=1
op
let vref_drop_mv = (v(xbias.xloops.vraw) - v(vref)) * 1e3
let lone_drop_mv = (v(xlone.xloops.xbias.xloops.vraw) - v(xlone.xloops.vref)) * 1e3
let shifts = vector(16)
let shifts[0] = abs(v(out0) - v(outl))
let shifts[1] = abs(v(out1) - v(outl))
let shifts[2] = abs(v(out2) - v(outl))
let shifts[3] = abs(v(out3) - v(outl))
let shifts[4] = abs(v(out4) - v(outl))
let shifts[5] = abs(v(out5) - v(outl))
let shifts[6] = abs(v(out6) - v(outl))
let shifts[7] = abs(v(out7) - v(outl))
let shifts[8] = abs(v(out8) - v(outl))
let shifts[9] = abs(v(out9) - v(outl))
let shifts[10] = abs(v(out10) - v(outl))
let shifts[11] = abs(v(out11) - v(outl))
let shifts[12] = abs(v(out12) - v(outl))
let shifts[13] = abs(v(out13) - v(outl))
let shifts[14] = abs(v(out14) - v(outl))
let shifts[15] = abs(v(out15) - v(outl))
let out_shift_mv = vecmax(shifts) * 1e3
let vgf_shift_mv = (v(vgf) - v(xlone.xloops.vgf)) * 1e3
print vref_drop_mv lone_drop_mv out_shift_mv vgf_shift_mv
.endc
.end
