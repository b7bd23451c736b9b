channel bench: four events at 1 nA
.param il=1n tp1v=0 tp0v=0
.include fixture.inc
.include $ROOT/build/nodeset.inc
* KLU: half of Sparse's time or less, and Sparse needed three times the
* Newton iterations at 1 nA (failure note 46)
.options klu
* electrons per event: 2000 40000 8000 20000, 25 us apart so that the
* shaper's tail at the slow corners has left the next event's baseline
Vinj   src  0    pwl(0 0 10u 0 10.02u -0.0305177 35u -0.0305177 35.02u -0.640871 60u -0.640871 60.02u -0.762941 85u -0.762941 85.02u -1.06812)

.control
set num_threads=1
save v(out) v(inj) v(in) i(vcref)
tran 10n 103u 0 40n
meas tran qref integ i(vcref) from=50n to=2u
let cinj = abs(qref)
let edge = 20n
let polarity = -1
let n = 4
let ref = 4
let t_edge_1 = 10u
let t_edge_2 = 35u
let t_edge_3 = 60u
let t_edge_4 = 85u
print cinj edge polarity n ref t_edge_1 t_edge_2 t_edge_3 t_edge_4 > values.txt
let out = v(out)
let qa = v(inj)
let qb = v(in)
set wr_singlescale
set wr_vecnames
wrdata wave.txt out qa qb
.endc
.end
