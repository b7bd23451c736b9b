# Linearity over 40 charges

Written by tools/linearity_record.py (`make linearity-record`) on 2026-12-23, from the commit 2026-12-23 d6dc652. The run took 17 min.

## 1. Run

The channel takes 40 events of 1000 to 40000 e- in 1000 e- steps, 20 us apart, in the 2 us code (benches/linearity_long.sp, written by tools/linearity_deck.py). The configuration includes signoff/telcharge.toml and adds only this bench, so the kit models, the corner and the core are those of the sign-off. The core was extracted from its layout. Gain and residuals come from the linearity measurement of telcharge.measure, a least-squares line through zero over all 40 events.

```
signoff sim build/records/linearity.toml linearity_long --corner tt --at il=50p,1n -j 2 --out build/records/linearity
```

## 2. Results

The fit gave the following figures at tt. The specification allows an INL of 1 % of full scale.

| leakage | gain (mV/fC) | INL (% of full scale) | run |
|---|---|---|---|
| 50 pA | 98.89 | 0.1023 | done |
| 1 nA | 100.5 | 0.1488 | done |

## 3. Events

Each event's charge is read across Cinj, and its peak is taken above the baseline before it. The residual is the peak's distance from the fitted line in % of full scale.

| charge (e-) | peak at 50 pA (mV) | residual at 50 pA (%) | peak at 1 nA (mV) | residual at 1 nA (%) |
|---|---|---|---|---|
| 1001 | 15.93 | +0.0103 | 16.06 | -0.0092 |
| 2002 | 31.85 | +0.0198 | 32.13 | -0.0173 |
| 3004 | 47.78 | +0.0289 | 48.19 | -0.0250 |
| 4005 | 63.70 | +0.0378 | 64.26 | -0.0327 |
| 5006 | 79.62 | +0.0468 | 80.33 | -0.0400 |
| 6007 | 95.54 | +0.0554 | 96.41 | -0.0470 |
| 7009 | 111.45 | +0.0632 | 112.49 | -0.0533 |
| 8010 | 127.36 | +0.0704 | 128.57 | -0.0592 |
| 9011 | 143.26 | +0.0763 | 144.65 | -0.0645 |
| 10012 | 159.15 | +0.0802 | 160.74 | -0.0689 |
| 11013 | 175.03 | +0.0830 | 176.83 | -0.0728 |
| 12015 | 190.90 | +0.0843 | 192.93 | -0.0759 |
| 13016 | 206.77 | +0.0847 | 209.03 | -0.0788 |
| 14017 | 222.63 | +0.0839 | 225.14 | -0.0805 |
| 15018 | 238.48 | +0.0822 | 241.25 | -0.0815 |
| 16019 | 254.33 | +0.0793 | 257.37 | -0.0818 |
| 17021 | 270.17 | +0.0763 | 273.49 | -0.0813 |
| 18022 | 286.01 | +0.0729 | 289.61 | -0.0800 |
| 19023 | 301.85 | +0.0690 | 305.74 | -0.0785 |
| 20024 | 317.69 | +0.0643 | 321.88 | -0.0760 |
| 21025 | 333.52 | +0.0593 | 338.02 | -0.0720 |
| 22027 | 349.35 | +0.0542 | 354.16 | -0.0689 |
| 23028 | 365.18 | +0.0487 | 370.29 | -0.0668 |
| 24029 | 381.01 | +0.0429 | 386.43 | -0.0635 |
| 25030 | 396.83 | +0.0360 | 402.57 | -0.0598 |
| 26032 | 412.65 | +0.0289 | 418.75 | -0.0512 |
| 27033 | 428.47 | +0.0219 | 434.94 | -0.0391 |
| 28034 | 444.29 | +0.0150 | 451.14 | -0.0265 |
| 29035 | 460.10 | +0.0068 | 467.33 | -0.0165 |
| 30036 | 475.91 | -0.0016 | 483.52 | -0.0050 |
| 31038 | 491.70 | -0.0123 | 499.69 | +0.0042 |
| 32039 | 507.50 | -0.0224 | 515.89 | +0.0160 |
| 33040 | 523.28 | -0.0358 | 532.09 | +0.0286 |
| 34041 | 539.07 | -0.0481 | 548.30 | +0.0431 |
| 35042 | 554.84 | -0.0628 | 564.52 | +0.0588 |
| 36043 | 570.64 | -0.0725 | 580.74 | +0.0756 |
| 37045 | 586.46 | -0.0799 | 596.97 | +0.0919 |
| 38046 | 602.28 | -0.0861 | 613.20 | +0.1100 |
| 39048 | 618.11 | -0.0926 | 629.45 | +0.1296 |
| 40048 | 633.91 | -0.1023 | 645.68 | +0.1488 |

![residual at tt](inl_tt.png)
