baseline bench: idle output against supply and leakage, and the gain that scales it
.param il=50p tp1v=0 tp0v=0
.include fixture.inc
.include $ROOT/build/nodeset.inc
* KLU: half of Sparse's time or less, and Sparse needed three times the
* Newton iterations at 1 nA (failure note 46)
.options klu
Vinj   src  0    pwl(0 0 10u 0 10.02u -0.305)

.control
set num_threads=1

* ---- 20000 e- at the corner's supply and 50 pA ----------------------------------
save v(out) v(inj) v(in) i(vcref)
tran 5n 30u 0 20n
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

* ---- idle output at the ends of the leakage range ---------------------------------
* Each point is a fresh operating point from the nodeset, which alterparam and
* reset evaluate again at the new supply.
alterparam il=50p
reset
op
let il_low = 50p
let out_il_low = v(out)
print il_low out_il_low >> values.txt
alterparam il=1n
reset
op
let il_high = 1n
let out_il_high = v(out)
print il_high out_il_high >> values.txt

* ---- idle output at the ends of the supply range ----------------------------------
alterparam il=50p
alterparam vdd=3.0
reset
op
let vdd_low = v(vdd)
let out_vdd_low = v(out)
print vdd_low out_vdd_low >> values.txt
alterparam vdd=3.6
reset
op
let vdd_high = v(vdd)
let out_vdd_high = v(out)
print vdd_high out_vdd_high >> values.txt
.endc
.end
