# Array transient

Written by tools/array_record.py on 2026-12-24, from the commit 2026-12-24 11592ba, at the tt corner. The run took 19 min.

## 1. Run

Sixteen idle pixels share one bias cell and one filter block, as in the array (benches/array_transient.sp). At 6 us the first pixel takes 40000 e- through its Cinj from the 50 ohm, 20 ns source, and the other fifteen sources stay at ground. Each idle output's excursion is its largest distance, of either sign, from its own baseline in the 5 us before the event, up to 14 us after it.

The configuration includes signoff/telcharge.toml and adds only this bench, so the kit models and the corner are those of the sign-off. The drawn core, shaper and buffer ran from their extracted netlists, and the bias and filter from their schematics.

```
signoff sim build/records/array_transient.toml array_transient --corner tt -j 1 --out build/records/array_transient
```

## 2. Results

The run gave the following figures. The two-pixel crosstalk row allows 0.5 % of the hit pulse (aim 0.25 %).

| figure | value | unit |
|---|---|---|
| worst idle pixel's excursion | 0.07141 | % of the hit pulse |
| the same in input electrons | 28.78 | e- |
| the same at the output | 0.4421 | mV |
| worst idle pixel | 3 |  |
| gain of the hit pixel | 95.86 | mV/fC |
