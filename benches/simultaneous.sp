simultaneous bench: four pixels on one bias and filter, three hit at once
.param il=50p tp1v=0 tp0v=0
.include ../spice/channel.spice
.include $ROOT/build/nodeset_array4.inc
* KLU: half of Sparse's time or less, and Sparse needed three times the
* Newton iterations at 1 nA (failure note 46)
.options klu
* Four extracted pixels' operating point fails at ss_cold without a shunt and
* falls into gmin stepping for over a quarter of an hour. 1e14 ohm moves the
* input's current by about 16 fA, 0.03 % of the leakage.
.options rshunt=1e14

* ---- supply and static peaking-time pins ----------------------------------
Vdd    vdd  0    {vdd}
Vtp1   tp1s 0    {tp1v*vdd}
Rtp1   tp1s tp1  1k
Vtp0   tp0s 0    {tp0v*vdd}
Rtp0   tp0s tp0  1k

* ---- shared blocks and four pixels ------------------------------------------
Xbias  vbp  vcp  vcn  vbn  vref vrefpz vgf vdd 0    bias
Xfilt  vbp  vbpf vcnf vsnf vdd  0    filter
Xp0    in0  inj0 out0 tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp1    in1  inj1 out1 tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp2    in2  inj2 out2 tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel
Xp3    in3  inj3 out3 tp1  tp0  vbp  vcp  vcn  vbn  vref vrefpz vgf vbpf vcnf vsnf vdd 0 pixel

* ---- detectors and ADC inputs -----------------------------------------------
Cdet0  in0  0    3p
Nleak0 in0  0    darkcurrent
Cdet1  in1  0    3p
Nleak1 in1  0    darkcurrent
Cdet2  in2  0    3p
Nleak2 in2  0    darkcurrent
Cdet3  in3  0    3p
Nleak3 in3  0    darkcurrent
.model darkcurrent leakage il={il}
Cadc0  out0 0    5p
Cadc1  out1 0    5p
Cadc2  out2 0    5p
Cadc3  out3 0    5p

* ---- injection: 40000 e- into each of the first three, the fourth idle ------
Vinj0  src0 0    pwl(0 0 1.1u 0 1.12u -0.61)
Rinj0  src0 inj0 50
Vinj1  src1 0    pwl(0 0 1.1u 0 1.12u -0.61)
Rinj1  src1 inj1 50
Vinj2  src2 0    pwl(0 0 1.1u 0 1.12u -0.61)
Rinj2  src2 inj2 50
Rinj3  inj3 0    50

* ---- lone copy of Cinj, for its value at this corner -------------------------
Vcref  crefs 0   pwl(0 0 100n 0 120n 1)
Rcref  crefs cref 50
XCref  cref 0    cap_cmim w={cinj_side} l={cinj_side}

.control
set num_threads=1
save v(out0) v(out3) v(inj0) v(in0) i(vcref) v(vgf) v(vrefpz) v(vref)
tran 5n 9.1u 0 50n
meas tran qref integ i(vcref) from=50n to=1u
let cinj = abs(qref)
let t_edge = 1.1u
let edge = 20n
let polarity = -1
print cinj t_edge edge polarity > values.txt
let hit = v(out0)
let idle = v(out3)
let qa = v(inj0)
let qb = v(in0)
let vgf = v(vgf)
let vrefpz = v(vrefpz)
let vref = v(vref)

set wr_singlescale
set wr_vecnames
wrdata wave.txt hit idle qa qb vgf vrefpz vref
.endc
.end
