crosstalk bench: two pixels on one bias and filter, 40000 e- into the first
.param il=50p tp1v=0 tp0v=0
.include ../spice/channel.spice
.include $ROOT/build/nodeset_array2.inc
* KLU: half of Sparse's time or less, and Sparse needed three times the
* Newton iterations at 1 nA (failure note 46). With KLU alone two pixels'
* operating point failed at ss_cold; 10 fS from every node to ground solves
* it and moved the figure at ss_cold by 1 % in scratch runs with Sparse and
* no shunt (failure note 49)
.options klu rshunt=1e14

* ---- supply and static peaking-time pins ----------------------------------
Vdd    vdd  0    {vdd}
Vtp1   tp1s 0    {tp1v*vdd}
Rtp1   tp1s tp1  1k
Vtp0   tp0s 0    {tp0v*vdd}
Rtp0   tp0s tp0  1k

* ---- shared blocks and two pixels -------------------------------------------
Xbias  vbp  vcp  vcn  vbn  vref vrefpz vgf vdd 0    bias
Xfilt  vbp  vbpf vcnf vsnf vdd  0    filter
Xp0    in0  inj0 out0 tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp1    in1  inj1 out1 tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel

* ---- detectors and ADC inputs -----------------------------------------------
Cdet0  in0  0    3p
Nleak0 in0  0    darkcurrent
Cdet1  in1  0    3p
Nleak1 in1  0    darkcurrent
.model darkcurrent leakage il={il}
Cadc0  out0 0    5p
Cadc1  out1 0    5p

* ---- injection: 40000 e- into the first pixel, the second's source idle ----
Vinj   src  0    pwl(0 0 6u 0 6.02u -0.61)
Rinj0  src  inj0 50
Rinj1  inj1 0    50

* ---- lone copy of Cinj, for its value at this corner -------------------------
Vcref  crefs 0   pwl(0 0 100n 0 120n 1)
Rcref  crefs cref 50
XCref  cref 0    cap_cmim w={cinj_side} l={cinj_side}

.control
set num_threads=1
save v(out0) v(out1) v(inj0) v(in0) i(vcref) v(vref) v(vgf)
tran 5n 20u 0 20n
meas tran qref integ i(vcref) from=50n to=2u
let cinj = abs(qref)
let t_edge = 6u
let edge = 20n
let polarity = -1
print cinj t_edge edge polarity > values.txt
let hit = v(out0)
let idle = v(out1)
let qa = v(inj0)
let qb = v(in0)
let vref = v(vref)
let vgf = v(vgf)
set wr_singlescale
set wr_vecnames
wrdata wave.txt hit idle qa qb vref vgf
.endc
.end
