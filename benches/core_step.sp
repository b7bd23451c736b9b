core step bench: CSA output step per fC, the core alone with its bias and filter
.param il=50p cinj_side=2.6u
.include ../spice/bias.spice
.include ../spice/filter.spice
.include $ROOT/build/nodeset_core.inc
* The extracted core's operating point fails at ff_hot without a shunt, while
* the schematic's converges. 1e14 ohm moves the input's current by about
* 16 fA, 0.03 % of the leakage.
.options rshunt=1e14

* ---- supply, bias and the core with both loops closed -----------------------
Vdd    vdd  0    {vdd}
Xbias  vbp  vcp  vcn  vbn  vref vrefpz vgf vdd 0    bias
Xfilt  vbp  vbpf vcnf vsnf vdd  0    filter
Xcore  in   csa  csa  pz   pz   vref vrefpz vgf vbp  vcp  vcn  vbpf vcnf vsnf vdd  0    core

* ---- detector: 3 pF with its dark current and shot noise -------------------
Cdet   in   0    3p
Nleak  in   0    darkcurrent
.model darkcurrent leakage il={il}

* ---- injection: 50 ohm source with 20 ns edges, 20000 e- -------------------
Vinj   src  0    pwl(0 0 10u 0 10.02u -0.305)
Rinj   src  inj  50
XCinj  in   inj  cap_cmim w={cinj_side} l={cinj_side}

* ---- lone copy of Cinj, for its value at this corner -------------------------
Vcref  crefs 0   pwl(0 0 100n 0 120n 1)
Rcref  crefs cref 50
XCref  cref 0    cap_cmim w={cinj_side} l={cinj_side}

.control
set num_threads=1
save v(csa) v(pz) v(inj) v(in) i(vcref)
tran 5n 12u 0 20n
meas tran qref integ i(vcref) from=50n to=2u
let cinj = abs(qref)
let t_edge = 10u
let edge = 20n
print cinj t_edge edge > values.txt
let csa = v(csa)
let qa = v(inj)
let qb = v(in)
set wr_singlescale
set wr_vecnames
wrdata wave.txt csa qa qb
.endc
.end
