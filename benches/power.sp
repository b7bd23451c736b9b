power bench: quiescent supply power
.param il=50p tp1v=0 tp0v=0
.include fixture.inc
.include $ROOT/build/nodeset.inc
* KLU: half of Sparse's time or less, and Sparse needed three times the
* Newton iterations at 1 nA (failure note 46)
.options klu
Vinj   src  0    0

.control
set num_threads=1
save i(vdd) v(vdd)
tran 10n 20u
meas tran idd avg i(vdd) from=5u to=20u
meas tran vsupply avg v(vdd) from=5u to=20u
let power_mw = -idd * vsupply * 1e3
print power_mw
.endc
.end
