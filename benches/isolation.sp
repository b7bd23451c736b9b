isolation bench: resistance of the pixel's vgf isolation pmos at the vgf level

* ---- supply and bias cell -----------------------------------------------------
Vdd    vdd  0    {vdd}
Xbias  vbp  vcp  vcn  vbn  vref vrefpz vgf vdd 0    bias

* ---- a copy of XMiso, its gate side held a few millivolts off vgf ----------------
* The copy's drain sits on a source that follows vgf through a unity-gain
* controlled source, so the sweep measures the device and not the bias cell.
Efollow vf   0    vgf  0    1
Vstep  vf   vd   dc 0
XMiso  vd   0    vgf  vgf  sg13_hv_pmos w=0.5u l=0.6u

.control
set num_threads=1
dc Vstep -5m 5m 1m
let current = -i(Vstep)
let slope = deriv(current)
let isolation_kohm = 1e-3 / abs(slope[5])
let vgf_v = v(vgf)[5]
print isolation_kohm vgf_v
.endc
.end
