# Crossings of the ranges

Written by tools/crossings.py (`make crossings`) on 2026-12-24, from the commit 2026-12-24 6545bbe, with the drawn core extracted and the other blocks from their schematics. Each bench ran once at every crossing below; every line that signoff printed for a run or a row is kept, failures too.

| crossing | process | supply | temperature | passives | case |
|---|---|---|---|---|---|
| ss_cold_high | ss | 3.6 V | 0 C | wcs | slow and cold at high supply |
| ff_hot_low | ff | 3.0 V | 70 C | bcs | fast and hot at low supply |
| ff_cold_low | ff | 3.0 V | 0 C | bcs | fast and cold at low supply |
| ss_hot_fastrc | ss | 3.0 V | 70 C | bcs | slow transistors, best-case passives |
| ss_cold_fastrc | ss | 3.0 V | 0 C | bcs | slow transistors, best-case passives, cold |
| ff_hot_slowrc | ff | 3.6 V | 70 C | wcs | fast transistors, worst-case passives |

## startup: bias cell

signoff sim exited with 0.

```
startup ss_cold_high ramp=1u: settle_unit_n_us=16.094, settle_unit_p_us=14.346, settle_vref_us=93.803, settle_vgf_us=82.197, settle_us=93.803
startup ss_cold_high ramp=1m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=49.712, settle_us=49.712
startup ff_hot_low ramp=1u: settle_unit_n_us=13.998, settle_unit_p_us=12.389, settle_vref_us=58.575, settle_vgf_us=49.145, settle_us=58.575
startup ff_hot_low ramp=1m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=25.799, settle_us=25.799
startup ff_cold_low ramp=1u: settle_unit_n_us=14.473, settle_unit_p_us=12.91, settle_vref_us=60.421, settle_vgf_us=52.475, settle_us=60.421
startup ff_cold_low ramp=1m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=29.511, settle_us=29.511
startup ss_hot_fastrc ramp=1u: settle_unit_n_us=14.011, settle_unit_p_us=12.48, settle_vref_us=60.523, settle_vgf_us=50.824, settle_us=60.523
startup ss_hot_fastrc ramp=1m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=24.63, settle_us=24.63
startup ss_cold_fastrc ramp=1u: settle_unit_n_us=14.637, settle_unit_p_us=13.103, settle_vref_us=64.69, settle_vgf_us=56.889, settle_us=64.69
startup ss_cold_fastrc ramp=1m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=28.411, settle_us=28.411
startup ff_hot_slowrc ramp=1u: settle_unit_n_us=15.674, settle_unit_p_us=13.886, settle_vref_us=83.849, settle_vgf_us=70.442, settle_us=83.849
startup ff_hot_slowrc ramp=1m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=48.686, settle_us=48.686
startup ss_cold_high ramp=10m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=0, settle_us=0
startup ss_cold_high ramp=100m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=0, settle_us=0
startup ff_hot_low ramp=10m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=0, settle_us=0
startup ff_hot_low ramp=100m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=0, settle_us=0
startup ff_cold_low ramp=10m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=0, settle_us=0
startup ff_cold_low ramp=100m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=0, settle_us=0
startup ss_hot_fastrc ramp=10m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=0, settle_us=0
startup ss_hot_fastrc ramp=100m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=0, settle_us=0
startup ss_cold_fastrc ramp=10m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=0, settle_us=0
startup ss_cold_fastrc ramp=100m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=0, settle_us=0
startup ff_hot_slowrc ramp=10m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=0, settle_us=0
startup ff_hot_slowrc ramp=100m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=0, settle_us=0
row startup, met on the schematic: 93.8033 us (at most 100) at ss_cold_high ramp=1u; 12 values from 24.63 to 93.803
row startup_slow, met on the schematic: 0 us (at most 100) at ss_cold_high ramp=10m; 12 values from 0 to 0
```

## stability: every feedback loop

signoff sim exited with 0.

```
stability ss_cold_high: csa_pm_deg=86.187, pzc_pm_deg=87.636, sk1_pm_deg=86.887, sk2_pm_deg=90.924, sk_pm_deg=86.887
stability ff_hot_low: csa_pm_deg=87.231, pzc_pm_deg=88.388, sk1_pm_deg=80.416, sk2_pm_deg=84.191, sk_pm_deg=80.416
stability ff_cold_low: csa_pm_deg=86.992, pzc_pm_deg=88.305, sk1_pm_deg=80.599, sk2_pm_deg=84.398, sk_pm_deg=80.599
stability ss_hot_fastrc: csa_pm_deg=87.482, pzc_pm_deg=87.707, sk1_pm_deg=79.152, sk2_pm_deg=83.1, sk_pm_deg=79.152
stability ss_cold_fastrc: csa_pm_deg=87.079, pzc_pm_deg=87.76, sk1_pm_deg=79.409, sk2_pm_deg=83.369, sk_pm_deg=79.409
stability ff_hot_slowrc: csa_pm_deg=86.141, pzc_pm_deg=88.189, sk1_pm_deg=87.706, sk2_pm_deg=91.839, sk_pm_deg=87.706
stability ss_cold_high cdet=0 il=0: csa_pm_deg=70.853, pzc_pm_deg=85.712, sk1_pm_deg=86.896, sk2_pm_deg=90.936, sk_pm_deg=86.896
stability ff_hot_low cdet=0 il=0: csa_pm_deg=75.507, pzc_pm_deg=86.097, sk1_pm_deg=80.458, sk2_pm_deg=84.243, sk_pm_deg=80.458
stability ff_cold_low cdet=0 il=0: csa_pm_deg=73.665, pzc_pm_deg=85.782, sk1_pm_deg=80.598, sk2_pm_deg=84.405, sk_pm_deg=80.598
stability ss_hot_fastrc cdet=0 il=0: csa_pm_deg=72.373, pzc_pm_deg=85.481, sk1_pm_deg=79.134, sk2_pm_deg=83.093, sk_pm_deg=79.134
stability ss_cold_fastrc cdet=0 il=0: csa_pm_deg=71.65, pzc_pm_deg=85.307, sk1_pm_deg=79.404, sk2_pm_deg=83.373, sk_pm_deg=79.404
stability ff_hot_slowrc cdet=0 il=0: csa_pm_deg=73.644, pzc_pm_deg=86.38, sk1_pm_deg=87.712, sk2_pm_deg=91.848, sk_pm_deg=87.712
row csa_phase_margin, met on the schematic: 86.1413 deg (at least 60) at ff_hot_slowrc; 6 values from 86.141 to 87.482
row pzc_phase_margin, met on the schematic: 87.6356 deg (at least 60) at ss_cold_high; 6 values from 87.636 to 88.388
row sk_phase_margin, met on the schematic: 79.1521 deg (at least 60) at ss_hot_fastrc; 6 values from 79.152 to 87.706
row csa_phase_margin_unbonded, met on the schematic: 70.8525 deg (at least 60) at ss_cold_high cdet=0 il=0; 6 values from 70.853 to 75.507
```

## pulse: gain and peaking through every block

signoff sim exited with 0.

```
pulse ss_cold_high: qref=-1.1568e-14, gain_mv_fc=89.204, peaking_us=2.3594, charge_fc=3.5284, electrons=22023, csa_rise_ns=139.65, follower_gain=0.82993
pulse ff_hot_low: qref=-9.4889e-15, gain_mv_fc=108.25, peaking_us=1.6356, charge_fc=2.8941, electrons=18064, csa_rise_ns=117.65, follower_gain=0.83246
pulse ff_cold_low: qref=-9.4864e-15, gain_mv_fc=108.99, peaking_us=1.6198, charge_fc=2.8934, electrons=18059, csa_rise_ns=118.36, follower_gain=0.83532
pulse ss_hot_fastrc: qref=-9.4889e-15, gain_mv_fc=107.81, peaking_us=1.6432, charge_fc=2.8941, electrons=18064, csa_rise_ns=120.86, follower_gain=0.82682
pulse ss_cold_fastrc: qref=-9.4864e-15, gain_mv_fc=108.52, peaking_us=1.6271, charge_fc=2.8934, electrons=18059, csa_rise_ns=121.45, follower_gain=0.82956
pulse ff_hot_slowrc: qref=-1.1571e-14, gain_mv_fc=89.002, peaking_us=2.3739, charge_fc=3.5294, electrons=22029, csa_rise_ns=136.12, follower_gain=0.83246
pulse ss_cold_high il=1n: qref=-1.1568e-14, gain_mv_fc=90.957, peaking_us=2.3716, charge_fc=3.5285, electrons=22023, csa_rise_ns=130.76, follower_gain=0.82278
pulse ff_hot_low il=1n: qref=-9.5527e-15, gain_mv_fc=109.16, peaking_us=1.6476, charge_fc=2.9137, electrons=18186, csa_rise_ns=110.79, follower_gain=0.82598
pulse ff_cold_low il=1n: qref=-9.5503e-15, gain_mv_fc=110.53, peaking_us=1.6337, charge_fc=2.913, electrons=18181, csa_rise_ns=110.61, follower_gain=0.82917
pulse ss_hot_fastrc il=1n: qref=-9.4473e-15, gain_mv_fc=110.03, peaking_us=1.6533, charge_fc=2.8815, electrons=17985, csa_rise_ns=112.82, follower_gain=0.82101
pulse ss_cold_fastrc il=1n: qref=-9.4864e-15, gain_mv_fc=110.79, peaking_us=1.6405, charge_fc=2.8935, electrons=18060, csa_rise_ns=112.86, follower_gain=0.824
pulse ff_hot_slowrc il=1n: qref=-1.1571e-14, gain_mv_fc=90.267, peaking_us=2.3822, charge_fc=3.5295, electrons=22029, csa_rise_ns=127.89, follower_gain=0.82405
row gain, met on the schematic: 89.0022 mV/fC (at least 80, at most 120) at ff_hot_slowrc; 6 values from 89.002 to 108.99
row peaking, met on the schematic: 1.61979 us (at least 1.5, at most 2.5) at ff_cold_low; 6 values from 1.6198 to 2.3739
row gain_1na, met on the schematic: 110.791 mV/fC (at least 80, at most 120) at ss_cold_fastrc il=1n; 6 values from 90.267 to 110.79
```

## channel: whole channel, four events at 1 nA

signoff sim exited with 0.

```
channel ss_cold_high: qref=-1.1406e-14, events_ok=4, err_1_pct=-0.020566, peaking_1_us=2.3718, err_2_pct=0.40832, peaking_2_us=2.3707, err_3_pct=-0.058634, peaking_3_us=2.3728, err_4_pct=0, peaking_4_us=2.3737
channel ff_hot_low: qref=-9.4837e-15, events_ok=4, err_1_pct=0.0029027, peaking_1_us=1.6457, err_2_pct=0.10523, peaking_2_us=1.6541, err_3_pct=-0.0053499, peaking_3_us=1.648, err_4_pct=0, peaking_4_us=1.651
channel ff_cold_low: qref=-9.4788e-15, events_ok=4, err_1_pct=-0.012754, peaking_1_us=1.6313, err_2_pct=0.45686, peaking_2_us=1.6388, err_3_pct=-0.046531, peaking_3_us=1.6342, err_4_pct=0, peaking_4_us=1.6372
channel ss_hot_fastrc: qref=-9.2996e-15, events_ok=4, err_1_pct=-0.0036047, peaking_1_us=1.6534, err_2_pct=0.031584, peaking_2_us=1.6624, err_3_pct=-0.01033, peaking_3_us=1.6542, err_4_pct=0, peaking_4_us=1.6568
channel ss_cold_fastrc: qref=-9.4788e-15, events_ok=4, err_1_pct=-0.016075, peaking_1_us=1.639, err_2_pct=0.35625, peaking_2_us=1.6501, err_3_pct=-0.044849, peaking_3_us=1.6404, err_4_pct=0, peaking_4_us=1.6441
channel ff_hot_slowrc: qref=-1.1628e-14, events_ok=4, err_1_pct=-0.0030522, peaking_1_us=2.383, err_2_pct=0.036763, peaking_2_us=2.381, err_3_pct=-0.0091457, peaking_3_us=2.3838, err_4_pct=0, peaking_4_us=2.3845
row function_typical, met on the schematic: 4 events (at least 4) at ss_cold_high; 6 values from 4 to 4
row function, met on the schematic: 4 events (at least 4) at ss_cold_high; 6 values from 4 to 4
```

## noise: ENC and noise shares

signoff sim exited with 0.

```
noise ss_cold_high: onoise_total=0.0011064, qref=-1.1568e-14, enc_e=77.413, gain_mv_fc=89.204, share_pair_e=60.274, share_reset_detector_e=24.74, share_csa_other_e=39.184, share_pole_zero_e=11.284, share_shaper_buffer_e=7.4601, share_bias_e=5.4069, share_other_e=0.043315
noise ff_hot_low: onoise_total=0.0014992, qref=-9.4889e-15, enc_e=86.441, gain_mv_fc=108.25, share_pair_e=71.632, share_reset_detector_e=20.371, share_csa_other_e=41.309, share_pole_zero_e=11.534, share_shaper_buffer_e=7.3403, share_bias_e=5.7085, share_other_e=0.047833
noise ff_cold_low: onoise_total=0.0013638, qref=-9.4864e-15, enc_e=78.101, gain_mv_fc=108.99, share_pair_e=63.91, share_reset_detector_e=20.24, share_csa_other_e=38.004, share_pole_zero_e=10.189, share_shaper_buffer_e=6.4847, share_bias_e=3.9228, share_other_e=0.042881
noise ss_hot_fastrc: onoise_total=0.0015215, qref=-9.4889e-15, enc_e=88.09, gain_mv_fc=107.81, share_pair_e=73.444, share_reset_detector_e=20.349, share_csa_other_e=41.408, share_pole_zero_e=11.717, share_shaper_buffer_e=7.3697, share_bias_e=6.7376, share_other_e=0.047723
noise ss_cold_fastrc: onoise_total=0.0013849, qref=-9.4864e-15, enc_e=79.652, gain_mv_fc=108.52, share_pair_e=65.612, share_reset_detector_e=20.209, share_csa_other_e=38.152, share_pole_zero_e=10.351, share_shaper_buffer_e=6.5165, share_bias_e=5.0982, share_other_e=0.042785
noise ff_hot_slowrc: onoise_total=0.0011889, qref=-1.1571e-14, enc_e=83.377, gain_mv_fc=89.002, share_pair_e=65.599, share_reset_detector_e=24.925, share_csa_other_e=41.973, share_pole_zero_e=12.543, share_shaper_buffer_e=8.4009, share_bias_e=6.1305, share_other_e=0.048249
row enc, met on the schematic: 88.0899 e- rms (at most 150) at ss_hot_fastrc; 6 values from 77.413 to 88.09
row enc_stretch, met on the schematic: 88.0899 e- rms (at most 100) at ss_hot_fastrc; 6 values from 77.413 to 88.09
```
