powerup bench: the channel from a 0 V supply, baseline settling and a 20000 e- event
.param il=50p tp1v=0 tp0v=0 ramp=1u wait=2m
.include fixture.inc
.include $ROOT/build/nodeset.inc
* KLU: half of Sparse's time or less, and Sparse needed three times the
* Newton iterations at 1 nA (failure note 46)
.options klu
Vramp  rampend 0 {ramp}
Vwait  waitend 0 {ramp+wait}
Vfinal final 0 {vdd}
Vinj   src  0    0

.control
set num_threads=1

* ---- operating point at the final supply, from the nodeset ------------------
op
set opplot = $curplot
let t_ramp_end = v(rampend)
let op_out = v(out)
let supply = v(final)
let t_edge = v(waitend)
let t_fall = t_edge + 20n
let stop = t_edge + 30u
* The step limit of 1 us gives the figures of a 200 ns limit to four digits
* (98.847 mV/fC at tt after a 10 ms ramp, 569.3 us of settling at ss_cold
* after a 1 us ramp) in a fifth of the time. With the tail-gate bypass in the
* filter block, steps of 0.5 and 1 us stopped on a time step too small near
* 0.5 ms at tt or ss_cold, and a truncation tolerance of 1 instead of 7 runs
* every corner. reltol 2e-4 stalled as the CSA left its start-up swing at
* ss_cold, so it is 1e-4.
let limit = 1u
option reltol=1e-4 trtol=1

* ---- ramp from zero, then the event -------------------------------------------
* The supply and the injection become ramps only after the operating point,
* which has to see the final supply and no event. No uic: ngspice loads the
* nodesets as initial conditions under uic, so the transient starts from its
* own operating point at zero supply, and the start values are printed.
alter @vdd[pwl] = [ 0 0 $&t_ramp_end $&supply ]
alter @vinj[pwl] = [ 0 0 $&t_edge 0 $&t_fall -0.305 ]
save v(out) v(inj) v(in) i(vcref) v(xchan.csa) v(xchan.pz) v(xchan.xloops.vref) v(xchan.xloops.vgf) v(xchan.xloops.vbpf)
tran 20n $&stop 0 $&limit
meas tran qref integ i(vcref) from=50n to=2u
let cinj = abs(qref)
let t_ramp_end = {$opplot}.t_ramp_end
let op_out = {$opplot}.op_out
let t_edge = {$opplot}.t_edge
let edge = 20n
let polarity = -1
let start_in = v(in)[0]
let start_csa = v(xchan.csa)[0]
let start_pz = v(xchan.pz)[0]
let start_out = v(out)[0]
let start_vref = v(xchan.xloops.vref)[0]
let start_vgf = v(xchan.xloops.vgf)[0]
let start_vbpf = v(xchan.xloops.vbpf)[0]
print t_ramp_end op_out cinj t_edge edge polarity > values.txt
print start_in start_csa start_pz start_out start_vref start_vgf start_vbpf >> values.txt
let out = v(out)
let qa = v(inj)
let qb = v(in)
let vref = v(xchan.xloops.vref)
set wr_singlescale
set wr_vecnames
wrdata wave.txt out qa qb vref
.endc
.end
