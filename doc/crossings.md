# Crossings of the ranges

Written by tools/crossings.py (`make crossings`) on 2026-12-24, from the commit 2026-12-24 f93e900, with the drawn core extracted and the other blocks from their schematics. Each bench ran once at every crossing below; every line that signoff printed for a run or a row is kept, failures too.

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
startup ss_cold_high ramp=1u: settle_unit_n_us=16.094, settle_unit_p_us=14.346, settle_vref_us=93.802, settle_vgf_us=82.197, settle_us=93.802
startup ss_cold_high ramp=1m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=49.712, settle_us=49.712
startup ff_hot_low ramp=1u: settle_unit_n_us=13.998, settle_unit_p_us=12.389, settle_vref_us=58.584, settle_vgf_us=49.145, settle_us=58.584
startup ff_hot_low ramp=1m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=25.799, settle_us=25.799
startup ff_cold_low ramp=1u: settle_unit_n_us=14.472, settle_unit_p_us=12.909, settle_vref_us=60.201, settle_vgf_us=52.477, settle_us=60.201
startup ff_cold_low ramp=1m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=29.512, settle_us=29.512
startup ss_hot_fastrc ramp=1u: settle_unit_n_us=14.011, settle_unit_p_us=12.48, settle_vref_us=60.524, settle_vgf_us=50.824, settle_us=60.524
startup ss_hot_fastrc ramp=1m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=24.63, settle_us=24.63
startup ss_cold_fastrc ramp=1u: settle_unit_n_us=14.637, settle_unit_p_us=13.103, settle_vref_us=64.683, settle_vgf_us=56.889, settle_us=64.683
startup ss_cold_fastrc ramp=1m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=28.411, settle_us=28.411
startup ff_hot_slowrc ramp=1u: settle_unit_n_us=15.674, settle_unit_p_us=13.886, settle_vref_us=83.921, settle_vgf_us=70.442, settle_us=83.921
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
row startup, met on the schematic: 93.8015 us (at most 100) at ss_cold_high ramp=1u; 12 values from 24.63 to 93.802
row startup_slow, met on the schematic: 0 us (at most 100) at ss_cold_high ramp=10m; 12 values from 0 to 0
```

## stability: every feedback loop

signoff sim exited with 1.

```
stability ss_cold_high: csa_pm_deg=86.204, pzc_pm_deg=87.643, sk1_pm_deg=86.887, sk2_pm_deg=90.924, sk_pm_deg=86.887
stability ff_hot_low: csa_pm_deg=87.257, pzc_pm_deg=88.393, sk1_pm_deg=80.416, sk2_pm_deg=84.191, sk_pm_deg=80.416
stability ff_cold_low: csa_pm_deg=87.019, pzc_pm_deg=88.31, sk1_pm_deg=80.599, sk2_pm_deg=84.397, sk_pm_deg=80.599
stability ss_hot_fastrc: csa_pm_deg=87.511, pzc_pm_deg=87.716, sk1_pm_deg=79.152, sk2_pm_deg=83.1, sk_pm_deg=79.152
stability ss_cold_fastrc: csa_pm_deg=87.104, pzc_pm_deg=87.766, sk1_pm_deg=79.409, sk2_pm_deg=83.369, sk_pm_deg=79.409
stability ff_hot_slowrc: csa_pm_deg=86.159, pzc_pm_deg=88.196, sk1_pm_deg=87.706, sk2_pm_deg=91.839, sk_pm_deg=87.706
stability ss_cold_high cdet=0 il=0: csa_pm_deg=70.829, pzc_pm_deg=85.715, sk1_pm_deg=86.896, sk2_pm_deg=90.936, sk_pm_deg=86.896
stability ff_hot_low cdet=0 il=0: csa_pm_deg=75.482, pzc_pm_deg=86.101, sk1_pm_deg=80.411, sk2_pm_deg=84.194, sk_pm_deg=80.411
stability ff_cold_low cdet=0 il=0: csa_pm_deg=73.632, pzc_pm_deg=85.785, sk1_pm_deg=80.598, sk2_pm_deg=84.405, sk_pm_deg=80.598
stability ss_hot_fastrc cdet=0 il=0: csa_pm_deg=72.335, pzc_pm_deg=85.481, sk1_pm_deg=79.149, sk2_pm_deg=83.11, sk_pm_deg=79.149
stability ss_cold_fastrc cdet=0 il=0: the post of bench stability exited with 1: measure stability: run.log: the operating point failed and fell back to a transient; see build/signoff/telcharge.sim.stability/spec/stability/ss_cold_fastrc_cdet_0_il_0/post.log
stability ff_hot_slowrc cdet=0 il=0: csa_pm_deg=73.567, pzc_pm_deg=86.377, sk1_pm_deg=87.712, sk2_pm_deg=91.848, sk_pm_deg=87.712
row csa_phase_margin, met on the schematic: 86.1587 deg (at least 60) at ff_hot_slowrc; 6 values from 86.159 to 87.511
row pzc_phase_margin, met on the schematic: 87.6431 deg (at least 60) at ss_cold_high; 6 values from 87.643 to 88.393
row sk_phase_margin, met on the schematic: 79.1522 deg (at least 60) at ss_hot_fastrc; 6 values from 79.152 to 87.706
row csa_phase_margin_unbonded, not measured: 1 of 6 runs gave no value: at ss_cold_fastrc cdet=0 il=0, the post of bench stability exited with 1: measure stability: run.log: the operating point failed and fell back to a transient; see build/signoff/telcharge.sim.stability/spec/stability/ss_cold_fastrc_cdet_0_il_0/post.log
```

## pulse: gain and peaking through every block

signoff sim exited with 0.

```
pulse ss_cold_high: qref=-1.1568e-14, gain_mv_fc=89.211, peaking_us=2.3603, charge_fc=3.5284, electrons=22023, csa_rise_ns=140.39, follower_gain=0.82982
pulse ff_hot_low: qref=-9.4889e-15, gain_mv_fc=108.24, peaking_us=1.6361, charge_fc=2.8941, electrons=18064, csa_rise_ns=117.68, follower_gain=0.83234
pulse ff_cold_low: qref=-9.4864e-15, gain_mv_fc=108.98, peaking_us=1.6202, charge_fc=2.8934, electrons=18059, csa_rise_ns=118.39, follower_gain=0.8352
pulse ss_hot_fastrc: qref=-9.4889e-15, gain_mv_fc=107.8, peaking_us=1.6437, charge_fc=2.8941, electrons=18064, csa_rise_ns=120.81, follower_gain=0.82669
pulse ss_cold_fastrc: qref=-9.4864e-15, gain_mv_fc=108.51, peaking_us=1.6276, charge_fc=2.8934, electrons=18059, csa_rise_ns=121.47, follower_gain=0.82943
pulse ff_hot_slowrc: qref=-1.1571e-14, gain_mv_fc=89.008, peaking_us=2.3745, charge_fc=3.5294, electrons=22029, csa_rise_ns=136.2, follower_gain=0.83236
pulse ss_cold_high il=1n: qref=-1.1625e-14, gain_mv_fc=90.557, peaking_us=2.3725, charge_fc=3.5459, electrons=22132, csa_rise_ns=130.91, follower_gain=0.82267
pulse ff_hot_low il=1n: qref=-9.4889e-15, gain_mv_fc=109.92, peaking_us=1.6486, charge_fc=2.8942, electrons=18064, csa_rise_ns=110.37, follower_gain=0.82586
pulse ff_cold_low il=1n: qref=-9.4864e-15, gain_mv_fc=111.31, peaking_us=1.6347, charge_fc=2.8935, electrons=18060, csa_rise_ns=110.01, follower_gain=0.82904
pulse ss_hot_fastrc il=1n: qref=-9.4889e-15, gain_mv_fc=109.57, peaking_us=1.6541, charge_fc=2.8942, electrons=18064, csa_rise_ns=112.83, follower_gain=0.82088
pulse ss_cold_fastrc il=1n: qref=-9.4864e-15, gain_mv_fc=110.82, peaking_us=1.6414, charge_fc=2.8935, electrons=18060, csa_rise_ns=113, follower_gain=0.82387
pulse ff_hot_slowrc il=1n: qref=-1.1571e-14, gain_mv_fc=90.305, peaking_us=2.3833, charge_fc=3.5295, electrons=22029, csa_rise_ns=127.94, follower_gain=0.82394
row gain, met on the schematic: 89.0079 mV/fC (at least 80, at most 120) at ff_hot_slowrc; 6 values from 89.008 to 108.98
row peaking, met on the schematic: 1.62024 us (at least 1.5, at most 2.5) at ff_cold_low; 6 values from 1.6202 to 2.3745
row gain_1na, met on the schematic: 111.306 mV/fC (at least 80, at most 120) at ff_cold_low il=1n; 6 values from 90.305 to 111.31
```

## channel: whole channel, four events at 1 nA

signoff sim exited with 0.

```
channel ss_cold_high: qref=-1.1544e-14, events_ok=4, err_1_pct=-0.021017, peaking_1_us=2.3736, err_2_pct=0.42434, peaking_2_us=2.3714, err_3_pct=-0.061775, peaking_3_us=2.3742, err_4_pct=0, peaking_4_us=2.3752
channel ff_hot_low: qref=-9.4837e-15, events_ok=4, err_1_pct=0.0031885, peaking_1_us=1.6467, err_2_pct=0.10929, peaking_2_us=1.6545, err_3_pct=-0.003647, peaking_3_us=1.6489, err_4_pct=0, peaking_4_us=1.6518
channel ff_cold_low: qref=-9.4788e-15, events_ok=4, err_1_pct=-0.013954, peaking_1_us=1.6323, err_2_pct=0.4632, peaking_2_us=1.6394, err_3_pct=-0.047878, peaking_3_us=1.6351, err_4_pct=0, peaking_4_us=1.6382
channel ss_hot_fastrc: qref=-9.5e-15, events_ok=4, err_1_pct=-0.0036305, peaking_1_us=1.6544, err_2_pct=0.037643, peaking_2_us=1.6631, err_3_pct=-0.010941, peaking_3_us=1.6552, err_4_pct=0, peaking_4_us=1.6576
channel ss_cold_fastrc: qref=-9.4788e-15, events_ok=4, err_1_pct=-0.015919, peaking_1_us=1.6401, err_2_pct=0.36898, peaking_2_us=1.6507, err_3_pct=-0.045738, peaking_3_us=1.6414, err_4_pct=0, peaking_4_us=1.6447
channel ff_hot_slowrc: qref=-1.1547e-14, events_ok=4, err_1_pct=-0.0030936, peaking_1_us=2.3845, err_2_pct=0.044096, peaking_2_us=2.3817, err_3_pct=-0.01098, peaking_3_us=2.3851, err_4_pct=0, peaking_4_us=2.3859
row function_typical, met on the schematic: 4 events (at least 4) at ss_cold_high; 6 values from 4 to 4
row function, met on the schematic: 4 events (at least 4) at ss_cold_high; 6 values from 4 to 4
```

## noise: ENC and noise shares

signoff sim exited with 1.

```
noise ss_cold_high: the post of bench noise exited with 1: measure noise: noise summary: device 'n.xchan.xloops.xpix.xrbl.nr1' is in no group; see build/signoff/telcharge.sim.noise/spec/noise/ss_cold_high/post.log
noise ff_hot_low: the post of bench noise exited with 1: measure noise: noise summary: device 'n.xchan.xloops.xpix.xrbl.nr1' is in no group; see build/signoff/telcharge.sim.noise/spec/noise/ff_hot_low/post.log
noise ff_cold_low: the post of bench noise exited with 1: measure noise: noise summary: device 'n.xchan.xloops.xpix.xrbl.nr1' is in no group; see build/signoff/telcharge.sim.noise/spec/noise/ff_cold_low/post.log
noise ss_hot_fastrc: the post of bench noise exited with 1: measure noise: noise summary: device 'n.xchan.xloops.xpix.xrbl.nr1' is in no group; see build/signoff/telcharge.sim.noise/spec/noise/ss_hot_fastrc/post.log
noise ss_cold_fastrc: the post of bench noise exited with 1: measure noise: noise summary: device 'n.xchan.xloops.xpix.xrbl.nr1' is in no group; see build/signoff/telcharge.sim.noise/spec/noise/ss_cold_fastrc/post.log
noise ff_hot_slowrc: the post of bench noise exited with 1: measure noise: noise summary: device 'n.xchan.xloops.xpix.xrbl.nr1' is in no group; see build/signoff/telcharge.sim.noise/spec/noise/ff_hot_slowrc/post.log
row enc, not measured: 6 of 6 runs gave no value: at ss_cold_high, the post of bench noise exited with 1: measure noise: noise summary: device 'n.xchan.xloops.xpix.xrbl.nr1' is in no group; see build/signoff/telcharge.sim.noise/spec/noise/ss_cold_high/post.log
row enc_stretch, not measured: 6 of 6 runs gave no value: at ss_cold_high, the post of bench noise exited with 1: measure noise: noise summary: device 'n.xchan.xloops.xpix.xrbl.nr1' is in no group; see build/signoff/telcharge.sim.noise/spec/noise/ss_cold_high/post.log
```
