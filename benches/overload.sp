overload bench: two pixels on one bias and filter, 150000 e- into the first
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

* ---- injection --------------------------------------------------------------
* 150000 e- into the first pixel at 1.1 us, then 40000 e- into the second at
* 11.1 us, which gives the second pixel's own gain once the shared lines are
* back. The first step is set in .control from this corner's Cinj, so every
* corner injects 150000 e-.
Vinj0  src0 0    pwl(0 0 1.1u 0 1.12u -2.2875)
Rinj0  src0 inj0 50
Vinj1  src1 0    pwl(0 0 11.1u 0 11.12u -0.61)
Rinj1  src1 inj1 50

* ---- lone copy of Cinj, for its value at this corner -------------------------
Vcref  crefs 0   pwl(0 0 100n 0 120n 1) ac 1
Rcref  crefs cref 50
XCref  cref 0    cap_cmim w={cinj_side} l={cinj_side}

.control
set num_threads=1

* ---- Cinj at this corner, and the overload step from it ---------------------
* Cinj is read in ac, because the transient's integral of i(vcref) follows
* the time steps of the whole circuit (failure note 52).
ac lin 1 100k 100k
let cinj = abs(imag(i(vcref))) / (2 * pi * 100k)
let overload_step = 150000 * 1.602176634e-19 / cinj
let shape = 0 * vector(6)
let shape[2] = 1.1u
let shape[4] = 1.12u
let shape[5] = -overload_step
alter @vinj0[pwl] = shape
let t_overload = 1.1u
let t_gain = 11.1u
let edge = 20n
let polarity = -1
print cinj overload_step t_overload t_gain edge polarity > values.txt

* ---- overload, then the idle pixel's own test pulse --------------------------
save v(out1) v(inj0) v(in0) v(inj1) v(in1) v(vgf) v(vrefpz)
tran 5n 14.1u 0 50n
let idle = v(out1)
let overload_a = v(inj0)
let overload_b = v(in0)
let gain_a = v(inj1)
let gain_b = v(in1)
let vgf = v(vgf)
let vrefpz = v(vrefpz)
set wr_singlescale
set wr_vecnames
wrdata wave.txt idle overload_a overload_b gain_a gain_b vgf vrefpz
.endc
.end
