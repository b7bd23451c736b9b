ripple bench: sixteen pixels' response to ripple on vdd, 1 kHz to 1 MHz
.param il=50p tp1v=0 tp0v=0
.include ../spice/channel.spice
.include $ROOT/build/nodeset_array1.inc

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
* Ripple on vdd moves every pixel alike, so the lines carry sixteen times this
* pixel's small-signal current, as in the powerup16 bench.
.include instep16.inc

* ---- detector, injection source and ADC input ---------------------------------------
Cdet0  in0  0    3p
Nleak0 in0  0    darkcurrent
Cadc0  out0 0    5p
Rinj0  inj0 0    50
.model darkcurrent leakage il={il}

.control
set num_threads=1

* ---- unit ripple on vdd ----------------------------------------------------------
alter @vdd[acmag] = 1
ac dec 40 1k 1meg

let vdd = v(vdd)
let out = v(out0)
let csa = v(xp0.csa)
let pz = v(xp0.pz)
set wr_singlescale
set wr_vecnames
wrdata ripple.txt vdd out csa pz
.endc
.end
