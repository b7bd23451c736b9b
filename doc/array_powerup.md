# Array power-up

Written by tools/array_record.py on 2026-12-24, from the commit 2026-12-24 11592ba, at the tt corner. The run took 42 min.

## 1. Run

Sixteen pixels share one bias cell and one filter block, as in the array (benches/array_powerup.sp). The supply ramps from 0 V in 1 us with no nodeset, and 2 ms later a 20000 e- event enters the first pixel through its Cinj from the 50 ohm, 20 ns source. Each output's settling is the time after the ramp from which it stays within 1 % of full scale (at the event's gain) of its level at the event, and that level must have held for 100 us. The lone channel's rows take the operating point as the target instead, but sixteen pixels' operating point needs 0.1 pS from every node to ground, which moves the outputs by tens of mV, so its distance from the settled level is only printed.

The configuration includes signoff/telcharge.toml and adds only this bench, so the kit models and the corner are those of the sign-off. The drawn core, shaper and buffer ran from their extracted netlists, and the bias and filter from their schematics.

```
signoff sim build/records/array_powerup.toml array_powerup --corner tt -j 1 --out build/records/array_powerup
```

## 2. Results

The run gave the following figures. The lone channel's rows allow 1000 us of settling and a gain of 80 to 120 mV/fC.

| figure | value | unit |
|---|---|---|
| slowest output's settling after the ramp | 399.8 | us |
| slowest pixel | 3 |  |
| gain of the event in the first pixel | 96.8 | mV/fC |
| settling band, 1 % of full scale | 6.204 | mV |
| largest distance of a settled output from the shunted operating point | 77.75 | mV |

## 3. Pixels

Each pixel's output settled as follows.

| pixel | settling after the ramp (us) |
|---|---|
| 0 | 399.8 |
| 1 | 399.8 |
| 2 | 399.8 |
| 3 | 399.8 |
| 4 | 399.8 |
| 5 | 399.8 |
| 6 | 399.8 |
| 7 | 399.8 |
| 8 | 399.8 |
| 9 | 399.8 |
| 10 | 399.8 |
| 11 | 399.8 |
| 12 | 399.8 |
| 13 | 399.8 |
| 14 | 399.8 |
| 15 | 399.8 |
