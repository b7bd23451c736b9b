startup bench: bias currents, vref and vgf after a supply ramp
.param ramp=1u
* The configuration's abstol of 10 pA serves the channel's MIM units; the bias
* cell alone keeps ngspice's default, with which the 100 ms ramp at ss_cold runs.
.option abstol=1e-12
* The operating point only gives the final levels; the ramp starts from zero
* (uic), which no nodeset reaches.
.include $ROOT/build/nodeset_bias.inc

* ---- supply ramp from zero, final level for the operating point -------------
Vdd    vdd  0    dc {vdd} pwl(0 0 {ramp} {vdd})
Vramp  rampend 0 {ramp}
Xbias  vbp  vcp  vcn  vbn  vref vrefpz vgf vdd 0    bias

* ---- unit devices that read the bias currents --------------------------------
Vsup   vdp  0    {vdd}
Vun    dun  0    1.5
XUn    dun  vbn  0    0    sg13_hv_nmos w=2u l=2u
Vup    dup  0    1.5
XUp    dup  vbp  vdp  vdp  sg13_hv_pmos w=6u l=2u

* ---- gate loads of the channel on each bias line ----------------------------
* vgf: Mf and its 200 copies; vbp: 25 PMOS units; vbn: 18 NMOS units
XLgf   vref vgf  vref vref sg13_hv_pmos w=402u l=10u ng=201
XLbp   vdd  vbp  vdd  vdd  sg13_hv_pmos w=150u l=2u ng=25
XLbn   0    vbn  0    0    sg13_hv_nmos w=36u  l=2u ng=18
XLcn   0    vcn  0    0    sg13_hv_nmos w=16u  l=1u ng=8
XLcp   vdd  vcp  vdd  vdd  sg13_hv_pmos w=72u  l=1u ng=6
XLref  0    vref 0    0    sg13_hv_nmos w=40u  l=10u ng=4

.control
set num_threads=1

* ---- operating point at the final supply ------------------------------------
op
let t_ramp_end = v(rampend)
let op_unit_n = -i(vun)
let op_unit_p = i(vup)
let op_vref = v(vref)
let op_vgf = v(vgf)
print t_ramp_end op_unit_n op_unit_p op_vref op_vgf > values.txt

* ---- ramp -------------------------------------------------------------------
* The step limit follows the ramp, so a 100 ms ramp stays near 20000 steps.
let stop = t_ramp_end + 1m
let limit = t_ramp_end / 20000
if limit < 1u
  let limit = 1u
end
save v(vref) v(vgf) i(vun) i(vup)
tran 100n $&stop 0 $&limit uic
let unit_n = -i(vun)
let unit_p = i(vup)
let vref = v(vref)
let vgf = v(vgf)
set wr_singlescale
set wr_vecnames
wrdata wave.txt unit_n unit_p vref vgf
.endc
.end
