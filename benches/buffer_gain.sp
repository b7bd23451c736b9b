buffer gain bench: small-signal gain of the output buffer into the ADC input
.include ../spice/bias.spice

* ---- supply and bias -----------------------------------------------------------
Vdd    vdd  0    {vdd}
Xbias  vbp  vcp  vcn  vbn  vref vrefpz vgf vdd 0    bias

* ---- input at the second Sallen-Key section's level, 1 kohm source ------------
Vin    src  0    dc 2.4 ac 1
Rsrc   src  in   1k

* ---- buffer and ADC input --------------------------------------------------------
Xbuf   in   out  vbn  vdd  0    buffer
Cadc   out  0    5p

.control
set num_threads=1
save v(out) v(in) v(vbn)
op
let out_dc = v(out)
print out_dc
ac dec 20 100 1g
meas ac gain find vm(out) at=1k
let corner = gain / sqrt(2)
meas ac f3db when vm(out)=corner fall=1
let bandwidth_mhz = f3db / 1e6
print bandwidth_mhz
.endc
.end
