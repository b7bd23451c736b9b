lines bench: each pixel's current from vref and vrefpz, the lines' I-V curves, the output against the taps
.param il=50p tp1v=0 tp0v=0
.include ../spice/channel.spice
.include $ROOT/build/nodeset_array2.inc
* Sparse, not KLU: with KLU the vref line's current-voltage curve at ss_cold
* fell between neighbouring points below 10 pA, and the bench refuses such a
* curve (failure note 49)

* ---- supply and static peaking-time pins ----------------------------------
Vdd    vdd  0    {vdd}
Vtp1   tp1s 0    {tp1v*vdd}
Rtp1   tp1s tp1  1k
Vtp0   tp0s 0    {tp0v*vdd}
Rtp0   tp0s tp0  1k

* ---- shared blocks --------------------------------------------------------------
Xbias  vbp  vcp  vcn  vbn  vref vrefpz vgf vdd 0    bias
Xfilt  vbp  vbpf vcnf vsnf vdd  0    filter

* ---- line forcing ---------------------------------------------------------------
* The lines sit on gigaohm pseudo-resistors, where an operating point resolves
* a level no better than its current tolerance times a gigaohm. Each line is
* held at a set offset below vraw instead, and its current is read.
Vfref  xbias.xloops.vraw vref   dc 0
Vfpz   xbias.xloops.vraw vrefpz dc 0

* ---- pixel 0: taps at the undisturbed level, through 0 V sensing sources --------
Vtr0   xbias.xloops.vraw ref0   dc 0
Vtz0   xbias.xloops.vraw refpz0 dc 0
Xp0    in0  inj0 out0 tp1  tp0  vbp  vcp  vcn  vbn  ref0 refpz0 vgf vbpf vcnf vsnf vdd 0 pixel

* ---- pixel 1: taps moved below the undisturbed level ------------------------------
Vtr1   xbias.xloops.vraw ref1   dc 0
Vtz1   xbias.xloops.vraw refpz1 dc 0
Xp1    in1  inj1 out1 tp1  tp0  vbp  vcp  vcn  vbn  ref1 refpz1 vgf vbpf vcnf vsnf vdd 0 pixel

* ---- detectors, injection sources and ADC inputs ----------------------------------
Cdet0  in0  0    3p
Nleak0 in0  0    darkcurrent
Cdet1  in1  0    3p
Nleak1 in1  0    darkcurrent
.model darkcurrent leakage il={il}
Cadc0  out0 0    5p
Cadc1  out1 0    5p
Rinj0  inj0 0    50
Rinj1  inj1 0    50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---- pixel currents at the undisturbed level
op
let vref_pa = i(vtr0) * 1e12
let vrefpz_pa = i(vtz0) * 1e12
let out_mv = v(out0) * 1e3
print vref_pa vrefpz_pa out_mv > values.txt

* ---- I-V curves of the two lines, current out of each line into its load
dc vfref -60m 60m 0.5m
let line = -i(vfref)
wrdata curve_vref.txt line
dc vfpz -60m 60m 0.5m
let line = -i(vfpz)
wrdata curve_vrefpz.txt line

* ---- output against each tap's drop
dc vtr1 -20m 20m 0.5m
let shift = v(out1) - v(out0)
wrdata shift_vref.txt shift
dc vtz1 -20m 20m 0.5m
let shift = v(out1) - v(out0)
wrdata shift_vrefpz.txt shift
.endc
.end
