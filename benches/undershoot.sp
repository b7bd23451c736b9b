undershoot bench: 40000 e- at the row's leakage
.param il=50p tp1v=0 tp0v=0
.include fixture.inc
.include $ROOT/build/nodeset.inc
Vinj   src  0    pwl(0 0 10u 0 10.02u -0.61)

.control
set num_threads=1
save v(out) v(inj) v(in) i(vcref)
* Steps up to 200 ns take a quarter of the time of 50 ns. The pulse height
* then reads 0.45 % higher at tt (628.0 against 625.2 mV), which the
* undershoot, a ratio near zero, does not feel.
tran 10n 112u 0 200n
meas tran qref integ i(vcref) from=50n to=2u
let cinj = abs(qref)
let t_edge = 10u
let edge = 20n
let polarity = -1
print cinj t_edge edge polarity > values.txt
let out = v(out)
let qa = v(inj)
let qb = v(in)
set wr_singlescale
set wr_vecnames
wrdata wave.txt out qa qb
.endc
.end
