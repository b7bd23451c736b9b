* ------------------------------------------------------------------------------
* instep16.inc : fifteen more pixels in step with Xp0
* ------------------------------------------------------------------------------
* Sixteen identical pixels with the same input move together, so every shared
* line carries sixteen times the current that Xp0 draws from it. Each zero-volt
* source reads that current and the F source beside it draws fifteen times as
* much again. The bench names Xp0's line pins with a trailing p (vbpp for vbp).
Vstp1   tp1    tp1p    0
Fstp1   tp1    0       Vstp1   15
Vstp0   tp0    tp0p    0
Fstp0   tp0    0       Vstp0   15
Vsvbp   vbp    vbpp    0
Fsvbp   vbp    0       Vsvbp   15
Vsvcp   vcp    vcpp    0
Fsvcp   vcp    0       Vsvcp   15
Vsvcn   vcn    vcnp    0
Fsvcn   vcn    0       Vsvcn   15
Vsvbn   vbn    vbnp    0
Fsvbn   vbn    0       Vsvbn   15
Vsvref  vref   vrefp   0
Fsvref  vref   0       Vsvref  15
Vsvrz   vrefpz vrefpzp 0
Fsvrz   vrefpz 0       Vsvrz   15
Vsvgf   vgf    vgfp    0
Fsvgf   vgf    0       Vsvgf   15
Vsvbpf  vbpf   vbpfp   0
Fsvbpf  vbpf   0       Vsvbpf  15
Vsvcnf  vcnf   vcnfp   0
Fsvcnf  vcnf   0       Vsvcnf  15
Vsvsnf  vsnf   vsnfp   0
Fsvsnf  vsnf   0       Vsvsnf  15
