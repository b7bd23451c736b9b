ripple bench: lone channel's response to ripple on vdd, 1 kHz to 1 MHz
.param il=50p tp1v=0 tp0v=0
.include fixture.inc
.include $ROOT/build/nodeset.inc
* KLU: half of Sparse's time or less, and Sparse needed three times the
* Newton iterations at 1 nA (failure note 46)
.options klu
Vinj   src  0    dc 0

.control
set num_threads=1

* ---- unit ripple on vdd ----------------------------------------------------------
alter @vdd[acmag] = 1
ac dec 40 1k 1meg

let vdd = v(vdd)
let out = v(out)
let csa = v(xchan.csa)
let pz = v(xchan.pz)
set wr_singlescale
set wr_vecnames
wrdata ripple.txt vdd out csa pz
.endc
.end
