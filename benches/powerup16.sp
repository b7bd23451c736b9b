powerup16 bench: sixteen pixels on one bias and filter from a 0 V supply, then a 20000 e- event in each
.param il=50p tp1v=0 tp0v=0 ramp=1u wait=2m
.include ../spice/channel.spice
.include $ROOT/build/nodeset_array1.inc
* KLU: half of Sparse's time or less, and Sparse needed three times the
* Newton iterations at 1 nA (failure note 46)
.options klu

* ---- supply and static peaking-time pins ----------------------------------
Vdd    vdd  0    {vdd}
Vtp1   tp1s 0    {tp1v*vdd}
Rtp1   tp1s tp1  1k
Vtp0   tp0s 0    {tp0v*vdd}
Rtp0   tp0s tp0  1k

* ---- shared blocks and one pixel ---------------------------------------------
Xbias  vbp  vcp  vcn  vbn  vref vrefpz vgf vdd 0    bias
Xfilt  vbp  vbpf vcnf vsnf vdd  0    filter
Xp0    in0  inj0 out0 tp1p tp0p vbpp vcpp vcnp vbnp vrefp vrefpzp vgfp vbpfp vcnfp vsnfp vdd 0 pixel

* ---- fifteen more pixels in step --------------------------------------------
* Sixteen identical pixels with the same input move together, so each shared
* line carries sixteen times this pixel's current. The full sixteen-pixel
* record gave the same vgf to four digits over the first 200 us.
.include instep16.inc

* ---- detector and ADC input ---------------------------------------------------
Cdet   in0  0    3p
Nleak  in0  0    darkcurrent
.model darkcurrent leakage il={il}
Cadc   out0 0    5p

* ---- injection: 50 ohm source with 20 ns edges -----------------------------
Vinj   src  0    0
Rinj   src  inj0 50

* ---- lone copy of Cinj, for its value at this corner -------------------------
Vcref  crefs 0   pwl(0 0 100n 0 120n 1)
Rcref  crefs cref 50
XCref  cref 0    cap_cmim w={cinj_side} l={cinj_side}

Vramp  rampend 0 {ramp}
Vwait  waitend 0 {ramp+wait}
Vfinal final 0 {vdd}

.control
set num_threads=1

* ---- operating point at the final supply, from the nodeset ------------------
op
set opplot = $curplot
let t_ramp_end = v(rampend)
let op_out = v(out0)
let supply = v(final)
let t_edge = v(waitend)
let t_fall = t_edge + 20n
let stop = t_edge + 30u
* step control of the lone channel's power-up bench
let limit = 1u
option reltol=1e-4 trtol=1

* ---- ramp from zero, then the event -------------------------------------------
alter @vdd[pwl] = [ 0 0 $&t_ramp_end $&supply ]
alter @vinj[pwl] = [ 0 0 $&t_edge 0 $&t_fall -0.305 ]
save v(out0) v(inj0) v(in0) i(vcref) v(xp0.csa) v(xp0.pz) v(vref) v(vgf) v(vbpf)
tran 20n $&stop 0 $&limit
meas tran qref integ i(vcref) from=50n to=2u
let cinj = abs(qref)
let t_ramp_end = {$opplot}.t_ramp_end
let op_out = {$opplot}.op_out
let t_edge = {$opplot}.t_edge
let edge = 20n
let polarity = -1
let start_in = v(in0)[0]
let start_csa = v(xp0.csa)[0]
let start_pz = v(xp0.pz)[0]
let start_out = v(out0)[0]
let start_vref = v(vref)[0]
let start_vgf = v(vgf)[0]
let start_vbpf = v(vbpf)[0]
print t_ramp_end op_out cinj t_edge edge polarity > values.txt
print start_in start_csa start_pz start_out start_vref start_vgf start_vbpf >> values.txt
let out = v(out0)
let qa = v(inj0)
let qb = v(in0)
let vref = v(vref)
set wr_singlescale
set wr_vecnames
wrdata wave.txt out qa qb vref
.endc
.end
