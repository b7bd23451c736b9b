undershoot bench: 40000 e- at the row's leakage
.param il=50p tp1v=0 tp0v=0
.include fixture.inc
.include $ROOT/build/nodeset.inc
* KLU: half of Sparse's time or less, and Sparse needed three times the
* Newton iterations at 1 nA (failure note 46)
.options klu
Vinj   src  0    pwl(0 0 10u 0 10.02u -0.61)

.control
set num_threads=1
save v(out) v(inj) v(in) i(vcref)
* Steps up to 100 ns take a third of the time of 50 ns, and the pulse height
* reads 0.35 % higher at tt (627.4 against 625.2 mV), which the undershoot,
* a ratio near zero, does not feel. At 200 ns the charge of the lone Cinj
* copy read 3 % off in one run of three.
tran 10n 112u 0 100n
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
