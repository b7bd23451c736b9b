array power-up bench: sixteen pixels on one bias and filter from a 0 V supply, then a 20000 e- event in the first
.param il=50p tp1v=0 tp0v=0 ramp=1u wait=2m

* KLU, because Sparse's ordering fills sixteen pixels' matrix many times over,
* and 0.1 pS from every node to ground, without which KLU's operating point failed
.options klu rshunt=1e13
.include ../spice/channel.spice
.include $ROOT/build/nodeset_array16.inc

* ---- supply and static peaking-time pins ----------------------------------
Vdd    vdd  0    {vdd}
Vtp1   tp1s 0    {tp1v*vdd}
Rtp1   tp1s tp1  1k
Vtp0   tp0s 0    {tp0v*vdd}
Rtp0   tp0s tp0  1k

* ---- shared blocks and sixteen pixels ---------------------------------------
Xbias  vbp  vcp  vcn  vbn  vref vrefpz vgf vdd 0    bias
Xfilt  vbp  vbpf vcnf vsnf vdd  0    filter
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

* ---- detectors and ADC inputs -------------------------------------------------
Cdet0   in0   0    3p
Nleak0   in0   0    darkcurrent
Cadc0   out0   0    5p
Cdet1   in1   0    3p
Nleak1   in1   0    darkcurrent
Cadc1   out1   0    5p
Cdet2   in2   0    3p
Nleak2   in2   0    darkcurrent
Cadc2   out2   0    5p
Cdet3   in3   0    3p
Nleak3   in3   0    darkcurrent
Cadc3   out3   0    5p
Cdet4   in4   0    3p
Nleak4   in4   0    darkcurrent
Cadc4   out4   0    5p
Cdet5   in5   0    3p
Nleak5   in5   0    darkcurrent
Cadc5   out5   0    5p
Cdet6   in6   0    3p
Nleak6   in6   0    darkcurrent
Cadc6   out6   0    5p
Cdet7   in7   0    3p
Nleak7   in7   0    darkcurrent
Cadc7   out7   0    5p
Cdet8   in8   0    3p
Nleak8   in8   0    darkcurrent
Cadc8   out8   0    5p
Cdet9   in9   0    3p
Nleak9   in9   0    darkcurrent
Cadc9   out9   0    5p
Cdet10  in10  0    3p
Nleak10  in10  0    darkcurrent
Cadc10  out10  0    5p
Cdet11  in11  0    3p
Nleak11  in11  0    darkcurrent
Cadc11  out11  0    5p
Cdet12  in12  0    3p
Nleak12  in12  0    darkcurrent
Cadc12  out12  0    5p
Cdet13  in13  0    3p
Nleak13  in13  0    darkcurrent
Cadc13  out13  0    5p
Cdet14  in14  0    3p
Nleak14  in14  0    darkcurrent
Cadc14  out14  0    5p
Cdet15  in15  0    3p
Nleak15  in15  0    darkcurrent
Cadc15  out15  0    5p
.model darkcurrent leakage il={il}
Vramp  rampend 0 {ramp}
Vwait  waitend 0 {ramp+wait}
Vfinal final 0 {vdd}

* ---- injection: 20000 e- into the first pixel after the wait ---------------
Vinj   src  0    0
Rinj0  src  inj0 50
Rinj1   inj1   0    50
Rinj2   inj2   0    50
Rinj3   inj3   0    50
Rinj4   inj4   0    50
Rinj5   inj5   0    50
Rinj6   inj6   0    50
Rinj7   inj7   0    50
Rinj8   inj8   0    50
Rinj9   inj9   0    50
Rinj10  inj10  0    50
Rinj11  inj11  0    50
Rinj12  inj12  0    50
Rinj13  inj13  0    50
Rinj14  inj14  0    50
Rinj15  inj15  0    50

* ---- lone copy of Cinj, for its value at this corner -------------------------
Vcref  crefs 0   pwl(0 0 100n 0 120n 1)
Rcref  crefs cref 50
XCref  cref 0    cap_cmim w={cinj_side} l={cinj_side}

.control
set num_threads=1

* ---- operating point at the final supply, from the nodeset ------------------
op
set opplot = $curplot
let t_ramp_end = v(rampend)
let op_out0 = v(out0)
let op_out1 = v(out1)
let op_out2 = v(out2)
let op_out3 = v(out3)
let op_out4 = v(out4)
let op_out5 = v(out5)
let op_out6 = v(out6)
let op_out7 = v(out7)
let op_out8 = v(out8)
let op_out9 = v(out9)
let op_out10 = v(out10)
let op_out11 = v(out11)
let op_out12 = v(out12)
let op_out13 = v(out13)
let op_out14 = v(out14)
let op_out15 = v(out15)
let supply = v(final)
let t_edge = v(waitend)
let t_fall = t_edge + 20n
let stop = t_edge + 30u
* The step control of the lone channel's power-up bench: a 1 us step limit
* gave there the figures of a 200 ns limit to four digits in a fifth of the
* time, with a truncation tolerance of 1 and reltol 1e-4.
let limit = 1u
option reltol=1e-4 trtol=1

* ---- ramp from zero, then the event -------------------------------------------
* No uic, so the transient starts from its own operating point at zero supply.
alter @vdd[pwl] = [ 0 0 $&t_ramp_end $&supply ]
alter @vinj[pwl] = [ 0 0 $&t_edge 0 $&t_fall -0.305 ]
save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15) v(inj0) v(in0) i(vcref) v(vref) v(vrefpz) v(vgf) v(xp0.csa)
tran 20n $&stop 0 $&limit
meas tran qref integ i(vcref) from=50n to=2u
let cinj = abs(qref)
let t_ramp_end = {$opplot}.t_ramp_end
let op_out0 = {$opplot}.op_out0
let op_out1 = {$opplot}.op_out1
let op_out2 = {$opplot}.op_out2
let op_out3 = {$opplot}.op_out3
let op_out4 = {$opplot}.op_out4
let op_out5 = {$opplot}.op_out5
let op_out6 = {$opplot}.op_out6
let op_out7 = {$opplot}.op_out7
let op_out8 = {$opplot}.op_out8
let op_out9 = {$opplot}.op_out9
let op_out10 = {$opplot}.op_out10
let op_out11 = {$opplot}.op_out11
let op_out12 = {$opplot}.op_out12
let op_out13 = {$opplot}.op_out13
let op_out14 = {$opplot}.op_out14
let op_out15 = {$opplot}.op_out15
let t_edge = {$opplot}.t_edge
let edge = 20n
let polarity = -1
let start_in = v(in0)[0]
let start_csa = v(xp0.csa)[0]
let start_vref = v(vref)[0]
let start_vgf = v(vgf)[0]
let start_out0 = v(out0)[0]
let start_out1 = v(out1)[0]
let start_out2 = v(out2)[0]
let start_out3 = v(out3)[0]
let start_out4 = v(out4)[0]
let start_out5 = v(out5)[0]
let start_out6 = v(out6)[0]
let start_out7 = v(out7)[0]
let start_out8 = v(out8)[0]
let start_out9 = v(out9)[0]
let start_out10 = v(out10)[0]
let start_out11 = v(out11)[0]
let start_out12 = v(out12)[0]
let start_out13 = v(out13)[0]
let start_out14 = v(out14)[0]
let start_out15 = v(out15)[0]
print t_ramp_end cinj t_edge edge polarity > values.txt
print op_out0 op_out1 op_out2 op_out3 op_out4 op_out5 op_out6 op_out7 op_out8 op_out9 op_out10 op_out11 op_out12 op_out13 op_out14 op_out15 >> values.txt
print start_in start_csa start_vref start_vgf >> values.txt
print start_out0 start_out1 start_out2 start_out3 start_out4 start_out5 start_out6 start_out7 start_out8 start_out9 start_out10 start_out11 start_out12 start_out13 start_out14 start_out15 >> values.txt
let out0 = v(out0)
let out1 = v(out1)
let out2 = v(out2)
let out3 = v(out3)
let out4 = v(out4)
let out5 = v(out5)
let out6 = v(out6)
let out7 = v(out7)
let out8 = v(out8)
let out9 = v(out9)
let out10 = v(out10)
let out11 = v(out11)
let out12 = v(out12)
let out13 = v(out13)
let out14 = v(out14)
let out15 = v(out15)
let qa = v(inj0)
let qb = v(in0)
let vref = v(vref)
let vgf = v(vgf)
set wr_singlescale
set wr_vecnames
wrdata wave.txt out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 qa qb vref vgf
.endc
.end
