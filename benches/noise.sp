noise bench: ENC at 3 pF, 2 us and the row's leakage
.param il=50p tp1v=0 tp0v=0
.include fixture.inc
.include $ROOT/build/nodeset.inc
Vinj   src  0    dc 0 ac 1 pwl(0 0 10u 0 10.02u -0.305)

.control
set num_threads=1

* integrated output noise, 1 Hz to 100 MHz
noise v(out) vinj dec 20 1 100meg 1
print onoise_total
print all > noise_parts.txt
let noise_total = onoise_total
set noise_total = "$&noise_total"

* gain from a pulse in the same deck
save v(out) v(inj) v(in) i(vcref)
tran 5n 30u 0 20n
meas tran qref integ i(vcref) from=50n to=2u
let cinj = abs(qref)
let t_edge = 10u
let edge = 20n
let polarity = -1
let onoise_total = $noise_total
print cinj t_edge edge polarity onoise_total > values.txt
let out = v(out)
let qa = v(inj)
let qb = v(in)
set wr_singlescale
set wr_vecnames
wrdata wave.txt out qa qb
.endc
.end
