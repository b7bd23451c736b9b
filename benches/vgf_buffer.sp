vgf buffer bench: the bias cell's vgf buffer loop broken in place, sixteen pixels on vgf
.param il=50p tp1v=0 tp0v=0

* KLU, because Sparse's ordering filled eight pixels' matrix to a million
* entries and took 23 CPU-minutes. With KLU, sixteen pixels' operating point
* failed until every node got 0.1 pS to ground. That shunt moves the levels
* (a lone channel's vref by 17 mV and output by 37 mV at ss_cold), but in a
* one-pixel copy of this bench at ss_cold the margin only from 90.56 to 90.44
* degrees. Both were scratch runs, with and without the shunt.
.options klu rshunt=1e13
.include ../spice/bias.spice
.include ../spice/channel.spice
.include $ROOT/build/nodeset_array16.inc

* the bias cell under its channel name, with the vgf buffer's feedback side out
.subckt bias_opened vbp vcp vcn vbn vref vrefpz vgf vgffb vdd vss
Xloops vbp  vcp  vcn  vbn  vref vrefpz vgf  vgffb vdd  vss  bias_loops
.ends bias_opened

* ---- supply and static peaking-time pins ----------------------------------
Vdd    vdd  0    {vdd}
Vtp1   tp1s 0    {tp1v*vdd}
Rtp1   tp1s tp1  1k
Vtp0   tp0s 0    {tp0v*vdd}
Rtp0   tp0s tp0  1k

* ---- shared blocks ----------------------------------------------------------------
Xbias  vbp  vcp  vcn  vbn  vref vrefpz vgf vgffb vdd 0 bias_opened
Xfilt  vbp  vbpf vcnf vsnf vdd  0    filter

* ---- Tian probe, x on the buffer's output ------------------------------------------
Vpvgf  vgf  vgffb dc 0 ac 1
Ipvgf  0    vgf   dc 0 ac 0

* ---- sixteen pixels ------------------------------------------------------------------
Xp0   in0   inj0   out0   tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp1   in1   inj1   out1   tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp2   in2   inj2   out2   tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp3   in3   inj3   out3   tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp4   in4   inj4   out4   tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp5   in5   inj5   out5   tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp6   in6   inj6   out6   tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp7   in7   inj7   out7   tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp8   in8   inj8   out8   tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp9   in9   inj9   out9   tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp10  in10  inj10  out10  tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp11  in11  inj11  out11  tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp12  in12  inj12  out12  tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp13  in13  inj13  out13  tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp14  in14  inj14  out14  tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp15  in15  inj15  out15  tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel

* ---- detectors, injection sources and ADC inputs -----------------------------------
Cdet0   in0   0 3p
Nleak0   in0   0 darkcurrent
Cadc0   out0   0 5p
Rinj0   inj0   0 50
Cdet1   in1   0 3p
Nleak1   in1   0 darkcurrent
Cadc1   out1   0 5p
Rinj1   inj1   0 50
Cdet2   in2   0 3p
Nleak2   in2   0 darkcurrent
Cadc2   out2   0 5p
Rinj2   inj2   0 50
Cdet3   in3   0 3p
Nleak3   in3   0 darkcurrent
Cadc3   out3   0 5p
Rinj3   inj3   0 50
Cdet4   in4   0 3p
Nleak4   in4   0 darkcurrent
Cadc4   out4   0 5p
Rinj4   inj4   0 50
Cdet5   in5   0 3p
Nleak5   in5   0 darkcurrent
Cadc5   out5   0 5p
Rinj5   inj5   0 50
Cdet6   in6   0 3p
Nleak6   in6   0 darkcurrent
Cadc6   out6   0 5p
Rinj6   inj6   0 50
Cdet7   in7   0 3p
Nleak7   in7   0 darkcurrent
Cadc7   out7   0 5p
Rinj7   inj7   0 50
Cdet8   in8   0 3p
Nleak8   in8   0 darkcurrent
Cadc8   out8   0 5p
Rinj8   inj8   0 50
Cdet9   in9   0 3p
Nleak9   in9   0 darkcurrent
Cadc9   out9   0 5p
Rinj9   inj9   0 50
Cdet10  in10  0 3p
Nleak10  in10  0 darkcurrent
Cadc10  out10  0 5p
Rinj10  inj10  0 50
Cdet11  in11  0 3p
Nleak11  in11  0 darkcurrent
Cadc11  out11  0 5p
Rinj11  inj11  0 50
Cdet12  in12  0 3p
Nleak12  in12  0 darkcurrent
Cadc12  out12  0 5p
Rinj12  inj12  0 50
Cdet13  in13  0 3p
Nleak13  in13  0 darkcurrent
Cadc13  out13  0 5p
Rinj13  inj13  0 50
Cdet14  in14  0 3p
Nleak14  in14  0 darkcurrent
Cadc14  out14  0 5p
Rinj14  inj14  0 50
Cdet15  in15  0 3p
Nleak15  in15  0 darkcurrent
Cadc15  out15  0 5p
Rinj15  inj15  0 50
.model darkcurrent leakage il={il}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* alter, not alterparam, because a reset parses the sixteen pixels again
ac dec 20 10 1g
set voltage_run = $curplot
alter @vpvgf[acmag] = 0
alter @ipvgf[acmag] = 1
ac dec 20 10 1g
let vx = {$voltage_run}.v(vgf)
let ip = i(vpvgf)
wrdata loop_vgf.txt vx ip
.endc
.end
