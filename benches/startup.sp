startup bench: bias currents, vref and vgf after a supply ramp, sixteen pixels in step
.param il=50p tp1v=0 tp0v=0 ramp=1u
.include ../spice/channel.spice
.include $ROOT/build/nodeset_array1.inc
* KLU as in the powerup16 bench (failure note 46)
.options klu

* ---- supply and static peaking-time pins ----------------------------------
Vdd    vdd  0    {vdd}
Vtp1   tp1s 0    {tp1v*vdd}
Rtp1   tp1s tp1  1k
Vtp0   tp0s 0    {tp0v*vdd}
Rtp0   tp0s tp0  1k

* ---- shared blocks, one pixel and fifteen more in step ----------------------
* The array's load on every line, each pixel's local vbp and vrefpz filters
* included. Loads lumped as gates sixteen times a pixel's missed the pixels'
* own start, whose CSA outputs swing the rail and kick vgf and vref through
* their gates (failure note 54).
Xbias  vbp  vcp  vcn  vbn  vref vrefpz vgf vdd 0    bias
Xfilt  vbp  vbpf vcnf vsnf vdd  0    filter
Xp0    in0  inj0 out0 tp1p tp0p vbpp vcpp vcnp vbnp vrefp vrefpzp vgfp vbpfp vcnfp vsnfp vdd 0 pixel
.include instep16.inc

* ---- detector, idle injection and ADC input ---------------------------------
Cdet   in0  0    3p
Nleak  in0  0    darkcurrent
.model darkcurrent leakage il={il}
Cadc   out0 0    5p
Rinj   inj0 0    50

* ---- unit devices that read the bias currents --------------------------------
Vsup   vdp  0    {vdd}
Vun    dun  0    1.5
XUn    dun  vbn  0    0    sg13_hv_nmos w=2u l=2u
Vup    dup  0    1.5
XUp    dup  vbp  vdp  vdp  sg13_hv_pmos w=6u l=2u

Vramp  rampend 0 {ramp}

* ---- time steps of 1 us at most once the ramp is over ----------------------
* Each edge of this pulse is a breakpoint, so the settling after the ramp is
* resolved as finely for a 100 ms ramp as for a 1 us one, while the ramp
* itself may take steps of a 2000th of its length.
Vstep  steps 0   pulse(0 1 {ramp} 1u 1u 0 2u)
Rstep  steps 0   1meg
Vfinal final 0 {vdd}

.control
set num_threads=1

* ---- operating point at the final supply, from the nodeset ------------------
op
set opplot = $curplot
let t_ramp_end = v(rampend)
let supply = v(final)
let op_unit_n = -i(vun)
let op_unit_p = i(vup)
let op_vref = v(vref)
let op_vgf = v(vgf)
let op_vrefpz = v(vrefpz)
let stop = t_ramp_end + 1m
* The step limit follows the ramp, so a 100 ms ramp stays near 2000 steps.
let limit = t_ramp_end / 2000
if limit < 1u
  let limit = 1u
end
option reltol=1e-4 trtol=1

* ---- ramp from zero ---------------------------------------------------------
* No uic, as in the power-up benches: the transient solves its own start at
* zero supply, and the start values are printed.
alter @vdd[pwl] = [ 0 0 $&t_ramp_end $&supply ]
alter @vsup[pwl] = [ 0 0 $&t_ramp_end $&supply ]
save v(vref) v(vgf) v(vrefpz) i(vun) i(vup)
tran 20n $&stop 0 $&limit
let t_ramp_end = {$opplot}.t_ramp_end
let op_unit_n = {$opplot}.op_unit_n
let op_unit_p = {$opplot}.op_unit_p
let op_vref = {$opplot}.op_vref
let op_vgf = {$opplot}.op_vgf
let op_vrefpz = {$opplot}.op_vrefpz
let start_vref = v(vref)[0]
let start_vgf = v(vgf)[0]
print t_ramp_end op_unit_n op_unit_p op_vref op_vgf op_vrefpz start_vref start_vgf > values.txt
let unit_n = -i(vun)
let unit_p = i(vup)
let vref = v(vref)
let vgf = v(vgf)
set wr_singlescale
set wr_vecnames
wrdata wave.txt unit_n unit_p vref vgf
.endc
.end
