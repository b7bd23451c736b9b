# Array power-up

Written by tools/array_record.py on 2026-12-24, from the commit 2026-12-24 f0f6979, at the tt corner. The run took 21 min.

## 1. Run

Sixteen pixels share one bias cell and one filter block, as in the array (benches/array_powerup.sp). The operating point at the final supply gives each output's target. The supply then ramps from 0 V in 1 us with no nodeset, and 2 ms later a 20000 e- event enters the first pixel through its Cinj from the 50 ohm, 20 ns source. Each output's settling is the time after the ramp from which it stays within 1 % of full scale (at the event's gain) of its operating point, as the lone channel's power-up rows define it.

The configuration includes signoff/telcharge.toml and adds only this bench, so the kit models and the corner are those of the sign-off. The drawn core, shaper and buffer ran from their extracted netlists, and the bias and filter from their schematics.

```
signoff sim build/records/array_powerup.toml array_powerup --corner tt -j 1 --out build/records/array_powerup
```

## 2. Results

The run gave no figures:

```
out: largest value at the edge of the search window, no peak inside
signoff sim exited with 1


No. of Data Rows : 3126
qref                =  -1.05582e-14 from=  5.00000e-08 to=  2.00000e-06
Note: Simulation executed from .control section 
```
