# Crossings of the ranges

Written by tools/crossings.py (`make crossings`) on 2026-12-23, from the commit 2026-12-23 1404267 with uncommitted changes to benches/powerup.sp and README.md only, which this run does not use, with the drawn core extracted and the other blocks from their schematics. Each bench ran once at every crossing below; every line that signoff printed for a run or a row is kept, failures too.

| crossing | process | supply | temperature | passives | case |
|---|---|---|---|---|---|
| ss_cold_high | ss | 3.6 V | 0 C | wcs | slow and cold at high supply |
| ff_hot_low | ff | 3.0 V | 70 C | bcs | fast and hot at low supply |
| ff_cold_low | ff | 3.0 V | 0 C | bcs | fast and cold at low supply |
| ss_hot_fastrc | ss | 3.0 V | 70 C | bcs | slow transistors, best-case passives |
| ss_cold_fastrc | ss | 3.0 V | 0 C | bcs | slow transistors, best-case passives, cold |
| ff_hot_slowrc | ff | 3.6 V | 70 C | wcs | fast transistors, worst-case passives |

## startup: bias cell

signoff sim exited with 1.

```
startup ss_cold_high ramp=1u: settle_unit_n_us=16.094, settle_unit_p_us=14.346, settle_vref_us=93.874, settle_vgf_us=82.197, settle_us=93.874
startup ss_cold_high ramp=1m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=49.712, settle_us=49.712
startup ff_hot_low ramp=1u: settle_unit_n_us=13.998, settle_unit_p_us=12.389, settle_vref_us=58.543, settle_vgf_us=49.145, settle_us=58.543
startup ff_hot_low ramp=1m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=25.799, settle_us=25.799
startup ff_cold_low ramp=1u: the post of bench startup exited with 1: supply startup: run.log: the operating point failed and fell back to a transient; see build/signoff/telcharge.sim.startup/spec/startup/ff_cold_low_ramp_1u/post.log
startup ff_cold_low ramp=1m: the post of bench startup exited with 1: supply startup: run.log: the operating point failed and fell back to a transient; see build/signoff/telcharge.sim.startup/spec/startup/ff_cold_low_ramp_1m/post.log
startup ss_hot_fastrc ramp=1u: settle_unit_n_us=14.013, settle_unit_p_us=12.481, settle_vref_us=60.509, settle_vgf_us=50.816, settle_us=60.509
startup ss_hot_fastrc ramp=1m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=24.628, settle_us=24.628
startup ss_cold_fastrc ramp=1u: settle_unit_n_us=14.637, settle_unit_p_us=13.103, settle_vref_us=64.647, settle_vgf_us=56.889, settle_us=64.647
startup ss_cold_fastrc ramp=1m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=28.411, settle_us=28.411
startup ff_hot_slowrc ramp=1u: settle_unit_n_us=15.674, settle_unit_p_us=13.886, settle_vref_us=83.725, settle_vgf_us=70.442, settle_us=83.725
startup ff_hot_slowrc ramp=1m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=48.686, settle_us=48.686
startup ss_cold_high ramp=10m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=0, settle_us=0
startup ss_cold_high ramp=100m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=0, settle_us=0
startup ff_hot_low ramp=10m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=0, settle_us=0
startup ff_hot_low ramp=100m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=0, settle_us=0
startup ff_cold_low ramp=10m: the post of bench startup exited with 1: supply startup: run.log: the operating point failed and fell back to a transient; see build/signoff/telcharge.sim.startup/spec/startup/ff_cold_low_ramp_10m/post.log
startup ff_cold_low ramp=100m: the post of bench startup exited with 1: supply startup: run.log: the operating point failed and fell back to a transient; see build/signoff/telcharge.sim.startup/spec/startup/ff_cold_low_ramp_100m/post.log
startup ss_hot_fastrc ramp=10m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=0, settle_us=0
startup ss_hot_fastrc ramp=100m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=0, settle_us=0
startup ss_cold_fastrc ramp=10m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=0, settle_us=0
startup ss_cold_fastrc ramp=100m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=0, settle_us=0
startup ff_hot_slowrc ramp=10m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=0, settle_us=0
startup ff_hot_slowrc ramp=100m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=0, settle_us=0
row startup, not measured: 2 of 12 runs gave no value: at ff_cold_low ramp=1u, the post of bench startup exited with 1: supply startup: run.log: the operating point failed and fell back to a transient; see build/signoff/telcharge.sim.startup/spec/startup/ff_cold_low_ramp_1u/post.log
row startup_slow, not measured: 2 of 12 runs gave no value: at ff_cold_low ramp=10m, the post of bench startup exited with 1: supply startup: run.log: the operating point failed and fell back to a transient; see build/signoff/telcharge.sim.startup/spec/startup/ff_cold_low_ramp_10m/post.log
```

## stability: every feedback loop

signoff sim exited with 0.

```
stability ss_cold_high: csa_pm_deg=86.188, pzc_pm_deg=87.635, sk1_pm_deg=86.887, sk2_pm_deg=90.924, sk_pm_deg=86.887
stability ff_hot_low: csa_pm_deg=87.232, pzc_pm_deg=88.386, sk1_pm_deg=80.416, sk2_pm_deg=84.191, sk_pm_deg=80.416
stability ff_cold_low: csa_pm_deg=86.993, pzc_pm_deg=88.303, sk1_pm_deg=80.599, sk2_pm_deg=84.397, sk_pm_deg=80.599
stability ss_hot_fastrc: csa_pm_deg=87.483, pzc_pm_deg=87.706, sk1_pm_deg=79.152, sk2_pm_deg=83.1, sk_pm_deg=79.152
stability ss_cold_fastrc: csa_pm_deg=87.079, pzc_pm_deg=87.758, sk1_pm_deg=79.409, sk2_pm_deg=83.369, sk_pm_deg=79.409
stability ff_hot_slowrc: csa_pm_deg=86.142, pzc_pm_deg=88.188, sk1_pm_deg=87.706, sk2_pm_deg=91.839, sk_pm_deg=87.706
stability ss_cold_high cdet=0 il=0: csa_pm_deg=70.852, pzc_pm_deg=85.711, sk1_pm_deg=86.896, sk2_pm_deg=90.936, sk_pm_deg=86.896
stability ff_hot_low cdet=0 il=0: csa_pm_deg=75.51, pzc_pm_deg=86.096, sk1_pm_deg=80.458, sk2_pm_deg=84.243, sk_pm_deg=80.458
stability ff_cold_low cdet=0 il=0: csa_pm_deg=73.665, pzc_pm_deg=85.78, sk1_pm_deg=80.598, sk2_pm_deg=84.405, sk_pm_deg=80.598
stability ss_hot_fastrc cdet=0 il=0: csa_pm_deg=72.373, pzc_pm_deg=85.48, sk1_pm_deg=79.134, sk2_pm_deg=83.093, sk_pm_deg=79.134
stability ss_cold_fastrc cdet=0 il=0: csa_pm_deg=71.65, pzc_pm_deg=85.305, sk1_pm_deg=79.404, sk2_pm_deg=83.373, sk_pm_deg=79.404
stability ff_hot_slowrc cdet=0 il=0: csa_pm_deg=73.645, pzc_pm_deg=86.379, sk1_pm_deg=87.712, sk2_pm_deg=91.848, sk_pm_deg=87.712
row csa_phase_margin, met on the schematic: 86.1418 deg (at least 60) at ff_hot_slowrc; 6 values from 86.142 to 87.483
row pzc_phase_margin, met on the schematic: 87.6347 deg (at least 60) at ss_cold_high; 6 values from 87.635 to 88.386
row sk_phase_margin, met on the schematic: 79.1521 deg (at least 60) at ss_hot_fastrc; 6 values from 79.152 to 87.706
row csa_phase_margin_unbonded, met on the schematic: 70.8523 deg (at least 60) at ss_cold_high cdet=0 il=0; 6 values from 70.852 to 75.51
```

## pulse: gain and peaking through every block

signoff sim exited with 0.

```
pulse ss_cold_high: qref=-1.1568e-14, gain_mv_fc=89.205, peaking_us=2.3593, charge_fc=3.5284, electrons=22023, csa_rise_ns=139.88, follower_gain=0.82993
pulse ff_hot_low: qref=-9.4889e-15, gain_mv_fc=108.25, peaking_us=1.6355, charge_fc=2.8941, electrons=18064, csa_rise_ns=117.35, follower_gain=0.83246
pulse ff_cold_low: qref=-9.4864e-15, gain_mv_fc=108.99, peaking_us=1.6198, charge_fc=2.8934, electrons=18059, csa_rise_ns=118.57, follower_gain=0.83532
pulse ss_hot_fastrc: qref=-9.4889e-15, gain_mv_fc=107.81, peaking_us=1.6434, charge_fc=2.8941, electrons=18064, csa_rise_ns=120.32, follower_gain=0.82682
pulse ss_cold_fastrc: qref=-9.4864e-15, gain_mv_fc=108.52, peaking_us=1.6272, charge_fc=2.8934, electrons=18059, csa_rise_ns=120.61, follower_gain=0.82955
pulse ff_hot_slowrc: qref=-1.1571e-14, gain_mv_fc=89.002, peaking_us=2.3739, charge_fc=3.5294, electrons=22029, csa_rise_ns=136.16, follower_gain=0.83246
pulse ss_cold_high il=1n: qref=-1.1517e-14, gain_mv_fc=91.362, peaking_us=2.3713, charge_fc=3.5129, electrons=21926, csa_rise_ns=130.89, follower_gain=0.82278
pulse ff_hot_low il=1n: qref=-9.4889e-15, gain_mv_fc=109.9, peaking_us=1.6478, charge_fc=2.8942, electrons=18064, csa_rise_ns=110.81, follower_gain=0.82598
pulse ff_cold_low il=1n: qref=-9.4449e-15, gain_mv_fc=111.77, peaking_us=1.6339, charge_fc=2.8808, electrons=17981, csa_rise_ns=109.98, follower_gain=0.82917
pulse ss_hot_fastrc il=1n: qref=-9.4473e-15, gain_mv_fc=110.03, peaking_us=1.6536, charge_fc=2.8815, electrons=17985, csa_rise_ns=112.42, follower_gain=0.82101
pulse ss_cold_fastrc il=1n: qref=-9.4449e-15, gain_mv_fc=111.28, peaking_us=1.6405, charge_fc=2.8808, electrons=17980, csa_rise_ns=112.69, follower_gain=0.824
pulse ff_hot_slowrc il=1n: qref=-1.1571e-14, gain_mv_fc=90.268, peaking_us=2.3824, charge_fc=3.5295, electrons=22029, csa_rise_ns=128.07, follower_gain=0.82405
row gain, met on the schematic: 89.002 mV/fC (at least 80, at most 120) at ff_hot_slowrc; 6 values from 89.002 to 108.99
row peaking, met on the schematic: 1.61975 us (at least 1.5, at most 2.5) at ff_cold_low; 6 values from 1.6198 to 2.3739
row gain_1na, met on the schematic: 111.765 mV/fC (at least 80, at most 120) at ff_cold_low il=1n; 6 values from 90.268 to 111.77
```

## channel: whole channel, four events at 1 nA

signoff sim exited with 0.

```
channel ss_cold_high: qref=-1.1544e-14, events_ok=4, err_1_pct=-0.021197, peaking_1_us=2.3717, err_2_pct=0.41332, peaking_2_us=2.3703, err_3_pct=-0.059397, peaking_3_us=2.3727, err_4_pct=0, peaking_4_us=2.3739
channel ff_hot_low: qref=-9.4837e-15, events_ok=4, err_1_pct=0.0028852, peaking_1_us=1.6459, err_2_pct=0.10499, peaking_2_us=1.6542, err_3_pct=-0.0024724, peaking_3_us=1.648, err_4_pct=0, peaking_4_us=1.651
channel ff_cold_low: qref=-9.4349e-15, events_ok=4, err_1_pct=-0.012687, peaking_1_us=1.6313, err_2_pct=0.45458, peaking_2_us=1.639, err_3_pct=-0.046253, peaking_3_us=1.6341, err_4_pct=0, peaking_4_us=1.6372
channel ss_hot_fastrc: qref=-9.2996e-15, events_ok=4, err_1_pct=-0.0037528, peaking_1_us=1.6534, err_2_pct=0.029877, peaking_2_us=1.6626, err_3_pct=-0.010323, peaking_3_us=1.6542, err_4_pct=0, peaking_4_us=1.6571
channel ss_cold_fastrc: qref=-9.4788e-15, events_ok=4, err_1_pct=-0.016088, peaking_1_us=1.639, err_2_pct=0.35718, peaking_2_us=1.6502, err_3_pct=-0.044639, peaking_3_us=1.6406, err_4_pct=0, peaking_4_us=1.6442
channel ff_hot_slowrc: qref=-1.1547e-14, events_ok=4, err_1_pct=-0.0029418, peaking_1_us=2.3832, err_2_pct=0.036571, peaking_2_us=2.381, err_3_pct=-0.0090667, peaking_3_us=2.3838, err_4_pct=0, peaking_4_us=2.3845
row function_typical, met on the schematic: 4 events (at least 4) at ss_cold_high; 6 values from 4 to 4
row function, met on the schematic: 4 events (at least 4) at ss_cold_high; 6 values from 4 to 4
```

## noise: ENC and noise shares

signoff sim exited with 0.

```
noise ss_cold_high: onoise_total=0.0011065, qref=-1.1568e-14, enc_e=77.416, gain_mv_fc=89.205, share_pair_e=60.274, share_reset_detector_e=24.74, share_csa_other_e=39.184, share_pole_zero_e=11.315, share_shaper_buffer_e=7.46, share_bias_e=5.4048, share_other_e=0.043315
noise ff_hot_low: onoise_total=0.0014993, qref=-9.4889e-15, enc_e=86.447, gain_mv_fc=108.25, share_pair_e=71.632, share_reset_detector_e=20.371, share_csa_other_e=41.309, share_pole_zero_e=11.575, share_shaper_buffer_e=7.3403, share_bias_e=5.7085, share_other_e=0.047833
noise ff_cold_low: onoise_total=0.0013639, qref=-9.4864e-15, enc_e=78.106, gain_mv_fc=108.99, share_pair_e=63.911, share_reset_detector_e=20.24, share_csa_other_e=38.004, share_pole_zero_e=10.226, share_shaper_buffer_e=6.4847, share_bias_e=3.9226, share_other_e=0.042881
noise ss_hot_fastrc: onoise_total=0.0015216, qref=-9.4889e-15, enc_e=88.095, gain_mv_fc=107.81, share_pair_e=73.444, share_reset_detector_e=20.348, share_csa_other_e=41.408, share_pole_zero_e=11.758, share_shaper_buffer_e=7.3697, share_bias_e=6.7375, share_other_e=0.047722
noise ss_cold_fastrc: onoise_total=0.001385, qref=-9.4864e-15, enc_e=79.657, gain_mv_fc=108.52, share_pair_e=65.612, share_reset_detector_e=20.209, share_csa_other_e=38.151, share_pole_zero_e=10.387, share_shaper_buffer_e=6.5165, share_bias_e=5.0979, share_other_e=0.042785
noise ff_hot_slowrc: onoise_total=0.001189, qref=-1.1571e-14, enc_e=83.383, gain_mv_fc=89.002, share_pair_e=65.6, share_reset_detector_e=24.925, share_csa_other_e=41.973, share_pole_zero_e=12.578, share_shaper_buffer_e=8.4009, share_bias_e=6.1308, share_other_e=0.048249
row enc, met on the schematic: 88.0946 e- rms (at most 150) at ss_hot_fastrc; 6 values from 77.416 to 88.095
row enc_stretch, met on the schematic: 88.0946 e- rms (at most 100) at ss_hot_fastrc; 6 values from 77.416 to 88.095
```
