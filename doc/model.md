# ENC model record

This page is written by `make model-record` (tools/model_record.py), which runs
`python3 -m telcharge.model record` as a command bench through signoff at tt on
the extracted core, commit 2026-12-23 03a8a98, 2026-12-23. The
model is ENC^2 = Ctot^2 (ad Fv/tau + af Ff) + ail il Fi tau, with the shape
factors of each code taken from the channel's simulated response at 3 pF and
1 pA, and one set of coefficients fitted over every code at 1.5 and 10 pF and
1 pA and 1 nA.

## Coefficients at tt

The fitted coefficients are given below with their physical reading.

| coefficient | fitted | physical |
|---|---|---|
| ad | 536.5 e-^2 us/pF^2 | white series noise 3.71 nV/rtHz |
| af | 39.20 e-^2/pF^2 | 1/f series noise 1003 nV/rtHz at 1 Hz |
| ail | 24.99 e-^2/(pA us) | parallel noise 2.00 x 2qI |
| C0 | 0.703 pF | the input's own capacitance, from the input pair's noise at 0, 1.5 and 10 pF |

The shape factors of each code, against its peaking time from the injection, are:

| code | tau (us) | Fv | Ff | Fi |
|---|---|---|---|---|
| 1us | 1.113 | 1.014 | 3.056 | 0.496 |
| 2us | 1.930 | 1.079 | 3.124 | 0.417 |
| 5us | 4.833 | 1.168 | 3.277 | 0.381 |
| 6us | 6.007 | 1.175 | 3.295 | 0.381 |

## Model against transistor .noise

Every point below lies outside the fit. The model's worst error at the check
points is 3.79 % (model_agreement, at most 10 %), and
its worst error over the fit points is 19.4 %.

| code | Cdet (pF) | il (pA) | .noise (e-) | model (e-) | error (%) |
|---|---|---|---|---|---|
| 1us | 3 | 1 | 91.7 | 91.4 | -0.3 |
| 1us | 3 | 10 | 92.4 | 92.1 | -0.3 |
| 1us | 3 | 50 | 95.3 | 95.1 | -0.3 |
| 1us | 3 | 100 | 98.9 | 98.6 | -0.3 |
| 1us | 3 | 204.3 | 106.1 | 105.7 | -0.4 |
| 1us | 3 | 1000 | 149.9 | 148.8 | -0.8 |
| 1us | 3 | 3000 | 222.9 | 223.0 | +0.0 |
| 1us | 3 | 10000 | failed | | record_22.log: ngspice failed: Note: Transient op started |
| 2us | 0 | 50 | 38.6 | 34.9 | -9.7 |
| 2us | 1 | 50 | 48.7 | 47.2 | -3.1 |
| 2us | 2 | 50 | 63.9 | 64.0 | +0.1 |
| 2us | 3 | 1 | 75.2 | 76.2 | +1.4 |
| 2us | 3 | 10 | 76.3 | 77.4 | +1.5 |
| 2us | 3 | 50 | 81.4 | 82.5 | +1.3 |
| 2us | 3 | 100 | 87.5 | 88.4 | +1.0 |
| 2us | 3 | 204.3 | 98.9 | 99.5 | +0.6 |
| 2us | 3 | 1000 | 161.4 | 161.0 | -0.2 |
| 2us | 3 | 3000 | 254.0 | 257.3 | +1.3 |
| 2us | 3 | 10000 | failed | | pulse at 4e-05 % of its height at 1 pA, out of range |
| 2us | 5 | 50 | 119.2 | 121.4 | +1.9 |
| 2us | 7 | 50 | 158.5 | 161.5 | +1.9 |
| 2us | 10 | 50 | 218.2 | 222.3 | +1.8 |
| 5us | 3 | 1 | 59.9 | 59.9 | -0.1 |
| 5us | 3 | 10 | 63.0 | 63.2 | +0.3 |
| 5us | 3 | 50 | 76.4 | 76.4 | +0.0 |
| 5us | 3 | 100 | 90.4 | 90.2 | -0.2 |
| 5us | 3 | 204.3 | 114.3 | 113.8 | -0.4 |
| 5us | 3 | 1000 | 223.1 | 222.7 | -0.2 |
| 5us | 3 | 3000 | 369.8 | 376.4 | +1.8 |
| 5us | 3 | 10000 | failed | | pulse at 8.2e-05 % of its height at 1 pA, out of range |
| 6us | 3 | 1 | 59.4 | 57.2 | -3.8 |
| 6us | 3 | 10 | 63.3 | 61.5 | -2.8 |
| 6us | 3 | 50 | 79.4 | 77.9 | -2.0 |
| 6us | 3 | 100 | 96.0 | 94.5 | -1.6 |
| 6us | 3 | 1000 | 245.8 | 245.6 | -0.1 |
| 6us | 3 | 3000 | 411.4 | 417.9 | +1.6 |
| 6us | 3 | 10000 | failed | | pulse at 0.0001 % of its height at 1 pA, out of range |

A point that failed is listed with its reason. One whose pulse lost more
than half its height lies outside the channel's working range, so its ENC
is left out.

The model leaves out the noise of the pole-zero stage, the shaper and the
buffer, which does not grow with Ctot. It reads low without a detector (0 pF)
for that reason, most in the long codes at low leakage.

![ENC against detector capacitance](enc_capacitance.png)

## Optimum peaking time

The model's optimum peaking time at 3 pF falls with leakage as below. At the
leakage where the model puts the optimum at the 2 us code
(204 pA), .noise in the 1, 2 and 5 us codes gives
the lowest ENC in the 2 us code.
The code of lowest transistor ENC at each recorded leakage is 1 pA: 6us, 10 pA: 5us, 50 pA: 5us, 100 pA: 2us, 1000 pA: 1us, 3000 pA: 1us.

| leakage (pA) | optimum (us) |
|---|---|
| 1 | 30.20 |
| 10 | 9.55 |
| 100 | 2.82 |
| 1000 | 0.78 |
| 10000 | 0.25 |

![ENC against leakage in each code, and the optimum peaking time](optimum_peaking.png)
