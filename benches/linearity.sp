linearity bench: nine charges to 40000 e-
.param il=50p tp1v=0 tp0v=0
.include fixture.inc
.include $ROOT/build/nodeset.inc
* KLU: half of Sparse's time or less, and Sparse needed three times the
* Newton iterations at 1 nA (failure note 46)
.options klu
* electrons per event: 2000 5000 10000 15000 20000 25000 30000 35000 40000
Vinj   src  0    pwl(0 0 10u 0 10.02u -0.0305177 30u -0.0305177 30.02u -0.106812 50u -0.106812 50.02u -0.2594 70u -0.2594 70.02u -0.488282 90u -0.488282 90.02u -0.793459 110u -0.793459 110.02u -1.17493 130u -1.17493 130.02u -1.63269 150u -1.63269 150.02u -2.16675 170u -2.16675 170.02u -2.77711)

.control
set num_threads=1
save v(out) v(inj) v(in) i(vcref)
tran 10n 188u 0 40n
meas tran qref integ i(vcref) from=50n to=2u
let cinj = abs(qref)
let edge = 20n
let polarity = -1
let n = 9
let t_edge_1 = 10u
let t_edge_2 = 30u
let t_edge_3 = 50u
let t_edge_4 = 70u
let t_edge_5 = 90u
let t_edge_6 = 110u
let t_edge_7 = 130u
let t_edge_8 = 150u
let t_edge_9 = 170u
print cinj edge polarity n t_edge_1 t_edge_2 t_edge_3 t_edge_4 t_edge_5 t_edge_6 t_edge_7 t_edge_8 t_edge_9 > values.txt
let out = v(out)
let qa = v(inj)
let qb = v(in)
set wr_singlescale
set wr_vecnames
wrdata wave.txt out qa qb
.endc
.end
