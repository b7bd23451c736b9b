# Linearity over 40 charges

Written by tools/linearity_record.py (`make linearity-record`) on 2026-12-23, from the commit 2026-12-23 f2d54ff. The run took 15 min.

## 1. Run

The channel takes 40 events of 1000 to 40000 e- in 1000 e- steps, 20 us apart, in the 2 us code (benches/linearity_long.sp, written by tools/linearity_deck.py). The configuration includes signoff/telcharge.toml and adds only this bench, so the kit models, the corner and the core are those of the sign-off. The core was extracted from its layout. Gain and residuals come from the linearity measurement of telcharge.measure, a least-squares line through zero over all 40 events.

```
signoff sim build/records/linearity.toml linearity_long --corner tt --at il=50p,1n -j 2 --out build/records/linearity
```

## 2. Results

The fit gave the following figures at tt. The specification allows an INL of 1 % of full scale.

| leakage | gain (mV/fC) | INL (% of full scale) | run |
|---|---|---|---|
| 50 pA | 98.89 | 0.1024 | done |
| 1 nA | 100.5 | 0.1497 | done |

## 3. Events

Each event's charge is read across Cinj, and its peak is taken above the baseline before it. The residual is the peak's distance from the fitted line in % of full scale.

| charge (e-) | peak at 50 pA (mV) | residual at 50 pA (%) | peak at 1 nA (mV) | residual at 1 nA (%) |
|---|---|---|---|---|
| 1001 | 15.93 | +0.0103 | 16.06 | -0.0084 |
| 2002 | 31.85 | +0.0197 | 32.13 | -0.0168 |
| 3004 | 47.77 | +0.0288 | 48.19 | -0.0251 |
| 4005 | 63.69 | +0.0377 | 64.26 | -0.0327 |
| 5006 | 79.61 | +0.0467 | 80.33 | -0.0401 |
| 6007 | 95.53 | +0.0553 | 96.41 | -0.0470 |
| 7009 | 111.45 | +0.0633 | 112.48 | -0.0534 |
| 8010 | 127.35 | +0.0702 | 128.56 | -0.0593 |
| 9011 | 143.26 | +0.0762 | 144.65 | -0.0645 |
| 10012 | 159.14 | +0.0801 | 160.74 | -0.0690 |
| 11013 | 175.03 | +0.0828 | 176.83 | -0.0728 |
| 12015 | 190.90 | +0.0841 | 192.93 | -0.0760 |
| 13016 | 206.76 | +0.0845 | 209.02 | -0.0789 |
| 14017 | 222.62 | +0.0837 | 225.13 | -0.0806 |
| 15018 | 238.48 | +0.0821 | 241.24 | -0.0813 |
| 16019 | 254.32 | +0.0796 | 257.36 | -0.0818 |
| 17021 | 270.16 | +0.0761 | 273.48 | -0.0814 |
| 18022 | 286.01 | +0.0727 | 289.61 | -0.0801 |
| 19023 | 301.84 | +0.0689 | 305.73 | -0.0788 |
| 20024 | 317.68 | +0.0645 | 321.87 | -0.0761 |
| 21025 | 333.51 | +0.0591 | 338.01 | -0.0720 |
| 22027 | 349.34 | +0.0540 | 354.15 | -0.0689 |
| 23028 | 365.17 | +0.0486 | 370.28 | -0.0668 |
| 24029 | 381.00 | +0.0428 | 386.42 | -0.0636 |
| 25030 | 396.82 | +0.0363 | 402.56 | -0.0601 |
| 26032 | 412.63 | +0.0287 | 418.74 | -0.0512 |
| 27033 | 428.45 | +0.0219 | 434.93 | -0.0391 |
| 28034 | 444.27 | +0.0145 | 451.13 | -0.0265 |
| 29035 | 460.08 | +0.0067 | 467.32 | -0.0155 |
| 30036 | 475.90 | -0.0017 | 483.50 | -0.0049 |
| 31038 | 491.69 | -0.0129 | 499.69 | +0.0052 |
| 32039 | 507.49 | -0.0225 | 515.88 | +0.0166 |
| 33040 | 523.27 | -0.0355 | 532.07 | +0.0280 |
| 34041 | 539.05 | -0.0490 | 548.28 | +0.0431 |
| 35042 | 554.83 | -0.0621 | 564.50 | +0.0582 |
| 36043 | 570.63 | -0.0720 | 580.72 | +0.0749 |
| 37045 | 586.45 | -0.0797 | 596.95 | +0.0912 |
| 38046 | 602.26 | -0.0863 | 613.18 | +0.1099 |
| 39048 | 618.11 | -0.0913 | 629.43 | +0.1295 |
| 40048 | 633.89 | -0.1024 | 645.67 | +0.1497 |

![residual at tt](inl_tt.png)
