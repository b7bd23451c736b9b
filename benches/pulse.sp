pulse bench: 20000 e- at the 2 us setting
.param il=50p tp1v=0 tp0v=0
.include fixture.inc
.include $ROOT/build/nodeset.inc
* KLU: half of Sparse's time or less, and Sparse needed three times the
* Newton iterations at 1 nA (failure note 46)
.options klu
Vinj   src  0    pwl(0 0 10u 0 10.02u -0.305)

.control
set num_threads=1
save v(out) v(xchan.csa) v(xchan.sk2) v(inj) v(in) i(vcref)
tran 5n 30u 0 20n
meas tran qref integ i(vcref) from=50n to=2u
let cinj = abs(qref)
let t_edge = 10u
let edge = 20n
let polarity = -1
print cinj t_edge edge polarity > values.txt
let out = v(out)
let csa = v(xchan.csa)
let sk2 = v(xchan.sk2)
let qa = v(inj)
let qb = v(in)
set wr_singlescale
set wr_vecnames
wrdata wave.txt out csa sk2 qa qb
.endc
.end
