modes bench: peaking time and gain in each code, full scale against 20000 e- at 1 nA in the 1 us code
.param il=50p tp1v=0 tp0v=0 vstep=0.305
.include fixture.inc
.include $ROOT/build/nodeset.inc
* KLU: half of Sparse's time or less, and Sparse needed three times the
* Newton iterations at 1 nA (failure note 46)
.options klu
Vinj   src  0    pwl(0 0 10u 0 10.02u {-vstep})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(inj) v(in) i(vcref)

* ---- 2 us code, also gives Cinj
tran 10n 40u 0 20n
meas tran qref integ i(vcref) from=50n to=2u
let cinj = abs(qref)
let t_edge = 10u
let edge = 20n
let polarity = -1
print cinj t_edge edge polarity > values.txt
let out = v(out)
let qa = v(inj)
let qb = v(in)
wrdata wave_00.txt out qa qb

* ---- 1 us code
alterparam tp0v=1
reset
tran 10n 40u 0 20n
let out = v(out)
let qa = v(inj)
let qb = v(in)
wrdata wave_01.txt out qa qb

* ---- 6 us code
alterparam tp0v=0
alterparam tp1v=1
reset
tran 10n 50u 0 20n
let out = v(out)
let qa = v(inj)
let qb = v(in)
wrdata wave_10.txt out qa qb

* ---- fourth code
alterparam tp0v=1
reset
tran 10n 50u 0 20n
let out = v(out)
let qa = v(inj)
let qb = v(in)
wrdata wave_11.txt out qa qb

* ---- 1 us code, 40000 e- at 1 nA
alterparam tp1v=0
alterparam il=1n
alterparam vstep=0.61
reset
tran 10n 40u 0 20n
let out = v(out)
let qa = v(inj)
let qb = v(in)
wrdata wave_01fs.txt out qa qb

* ---- 1 us code, 20000 e- at 1 nA
alterparam vstep=0.305
reset
tran 10n 40u 0 20n
let out = v(out)
let qa = v(inj)
let qb = v(in)
wrdata wave_01n.txt out qa qb
.endc
.end
