shaper ac bench: gain and -3 dB frequency of each Sallen-Key section, 2 us code
.include ../spice/bias.spice
.include ../spice/buffer.spice

* ---- supply and bias ---------------------------------------------------------------
Vdd    vdd  0    {vdd}
Xbias  vbp  vcp  vcn  vbn  vref vrefpz vgf vdd 0    bias

* ---- code pins: tp1 = tp0 = 0 (2 us) through 1 kohm from vss ------------------------
Rtp1   tp1  0    1k
Rtp0   tp0  0    1k

* ---- input at the pole-zero stage's output level, 1 kohm source ----------------------
Vin    src  0    dc 2.4 ac 1
Rsrc   src  in   1k

* ---- shaper with both loops closed; sk1 loads on sk2, sk2 on the buffer and ADC -------
Xshp   in   sk1  sk1  sk2  sk2  tp1  tp0  vbn  vdd  0    shaper
Xbuf   sk2  out  vbn  vdd  0    buffer
Cadc   out  0    5p

.control
set num_threads=1
save v(in) v(sk1) v(sk2) v(out)
op
let sk1_dc = v(sk1)
let sk2_dc = v(sk2)
print sk1_dc sk2_dc
ac dec 50 10 100meg
let h1 = mag(v(sk1) / v(in))
let h2 = mag(v(sk2) / v(sk1))
meas ac gain1 find h1 at=1k
meas ac gain2 find h2 at=1k
let h1n = h1 / gain1
let h2n = h2 / gain2
meas ac f1 when h1n=0.70711 cross=last
meas ac f2 when h2n=0.70711 cross=last
let f3db1_khz = f1 / 1e3
let f3db2_khz = f2 / 1e3
print f3db1_khz f3db2_khz
.endc
.end
