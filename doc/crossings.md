# Crossings of the ranges

Written by tools/crossings.py (`make crossings`) on 2026-12-24, from the commit 2026-12-24 11592ba, with the drawn core extracted and the other blocks from their schematics. Each bench ran once at every crossing below; every line that signoff printed for a run or a row is kept, failures too.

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

signoff sim exited with 0.

```
stability ss_cold_high: csa_pm_deg=86.265, pzc_pm_deg=87.616, sk1_pm_deg=88.907, sk2_pm_deg=91.66, sk_pm_deg=88.907
stability ff_hot_low: csa_pm_deg=87.311, pzc_pm_deg=88.364, sk1_pm_deg=85.27, sk2_pm_deg=87.978, sk_pm_deg=85.27
stability ff_cold_low: csa_pm_deg=87.08, pzc_pm_deg=88.28, sk1_pm_deg=85.979, sk2_pm_deg=88.801, sk_pm_deg=85.979
stability ss_hot_fastrc: csa_pm_deg=87.568, pzc_pm_deg=87.687, sk1_pm_deg=85.268, sk2_pm_deg=88.044, sk_pm_deg=85.268
stability ss_cold_fastrc: csa_pm_deg=87.168, pzc_pm_deg=87.736, sk1_pm_deg=86.121, sk2_pm_deg=89.031, sk_pm_deg=86.121
stability ff_hot_slowrc: csa_pm_deg=86.211, pzc_pm_deg=88.17, sk1_pm_deg=88.127, sk2_pm_deg=90.716, sk_pm_deg=88.127
stability ss_cold_high cdet=0 il=0: csa_pm_deg=70.915, pzc_pm_deg=85.69, sk1_pm_deg=88.904, sk2_pm_deg=91.657, sk_pm_deg=88.904
stability ff_hot_low cdet=0 il=0: csa_pm_deg=75.538, pzc_pm_deg=86.072, sk1_pm_deg=85.263, sk2_pm_deg=87.972, sk_pm_deg=85.263
stability ff_cold_low cdet=0 il=0: csa_pm_deg=73.721, pzc_pm_deg=85.759, sk1_pm_deg=85.976, sk2_pm_deg=88.798, sk_pm_deg=85.976
stability ss_hot_fastrc cdet=0 il=0: csa_pm_deg=72.413, pzc_pm_deg=85.456, sk1_pm_deg=85.255, sk2_pm_deg=88.034, sk_pm_deg=85.255
stability ss_cold_fastrc cdet=0 il=0: csa_pm_deg=71.706, pzc_pm_deg=85.281, sk1_pm_deg=86.115, sk2_pm_deg=89.026, sk_pm_deg=86.115
stability ff_hot_slowrc cdet=0 il=0: csa_pm_deg=73.692, pzc_pm_deg=86.358, sk1_pm_deg=88.122, sk2_pm_deg=90.711, sk_pm_deg=88.122
row csa_phase_margin, met on the schematic: 86.2111 deg (at least 60) at ff_hot_slowrc; 6 values from 86.211 to 87.568
row pzc_phase_margin, met on the schematic: 87.6157 deg (at least 60) at ss_cold_high; 6 values from 87.616 to 88.364
row sk_phase_margin, met on the schematic: 85.2678 deg (at least 60) at ss_hot_fastrc; 6 values from 85.268 to 88.907
row csa_phase_margin_unbonded, met on the schematic: 70.9155 deg (at least 60) at ss_cold_high cdet=0 il=0; 6 values from 70.915 to 75.538
```

## pulse: gain and peaking through every block

signoff sim exited with 0.

```
pulse ss_cold_high: qref=-1.1568e-14, gain_mv_fc=88.117, peaking_us=2.2969, charge_fc=3.5284, electrons=22023, csa_rise_ns=139.88, follower_gain=0.82985
pulse ff_hot_low: qref=-9.4889e-15, gain_mv_fc=106.98, peaking_us=1.5937, charge_fc=2.8941, electrons=18064, csa_rise_ns=116.91, follower_gain=0.83238
pulse ff_cold_low: qref=-9.4864e-15, gain_mv_fc=107.66, peaking_us=1.5772, charge_fc=2.8934, electrons=18059, csa_rise_ns=117.73, follower_gain=0.83522
pulse ss_hot_fastrc: qref=-9.4889e-15, gain_mv_fc=106.52, peaking_us=1.6, charge_fc=2.8941, electrons=18064, csa_rise_ns=119.81, follower_gain=0.82675
pulse ss_cold_fastrc: qref=-9.4864e-15, gain_mv_fc=107.13, peaking_us=1.5836, charge_fc=2.8934, electrons=18059, csa_rise_ns=120.87, follower_gain=0.82945
pulse ff_hot_slowrc: qref=-1.1571e-14, gain_mv_fc=87.994, peaking_us=2.3131, charge_fc=3.5294, electrons=22029, csa_rise_ns=136.23, follower_gain=0.8324
pulse ss_cold_high il=1n: qref=-1.1568e-14, gain_mv_fc=89.908, peaking_us=2.3091, charge_fc=3.5285, electrons=22023, csa_rise_ns=130.51, follower_gain=0.82272
pulse ff_hot_low il=1n: qref=-9.4889e-15, gain_mv_fc=108.66, peaking_us=1.6065, charge_fc=2.8942, electrons=18064, csa_rise_ns=110.39, follower_gain=0.82592
pulse ff_cold_low il=1n: qref=-9.4864e-15, gain_mv_fc=109.98, peaking_us=1.5921, charge_fc=2.8935, electrons=18060, csa_rise_ns=110.58, follower_gain=0.82908
pulse ss_hot_fastrc il=1n: qref=-9.4889e-15, gain_mv_fc=108.26, peaking_us=1.611, charge_fc=2.8942, electrons=18064, csa_rise_ns=112.51, follower_gain=0.82096
pulse ss_cold_fastrc il=1n: qref=-9.4449e-15, gain_mv_fc=109.91, peaking_us=1.5977, charge_fc=2.8808, electrons=17980, csa_rise_ns=112.53, follower_gain=0.82392
pulse ff_hot_slowrc il=1n: qref=-1.1571e-14, gain_mv_fc=89.288, peaking_us=2.322, charge_fc=3.5295, electrons=22029, csa_rise_ns=127.79, follower_gain=0.824
row gain, met on the schematic: 87.9936 mV/fC (at least 80, at most 120) at ff_hot_slowrc; 6 values from 87.994 to 107.66
row peaking, met on the schematic: 1.57723 us (at least 1.5, at most 2.5) at ff_cold_low; 6 values from 1.5772 to 2.3131
row gain_1na, met on the schematic: 89.2878 mV/fC (at least 80, at most 120) at ff_hot_slowrc il=1n; 6 values from 89.288 to 109.98
```

## channel: whole channel, four events at 1 nA

signoff sim exited with 0.

```
channel ss_cold_high: qref=-1.1544e-14, events_ok=4, err_1_pct=-0.021386, peaking_1_us=2.3101, err_2_pct=0.41312, peaking_2_us=2.3068, err_3_pct=-0.05895, peaking_3_us=2.311, err_4_pct=0, peaking_4_us=2.3114
channel ff_hot_low: qref=-9.4837e-15, events_ok=4, err_1_pct=0.0026318, peaking_1_us=1.6045, err_2_pct=0.1134, peaking_2_us=1.612, err_3_pct=-0.003265, peaking_3_us=1.6069, err_4_pct=0, peaking_4_us=1.6097
channel ff_cold_low: qref=-9.4788e-15, events_ok=4, err_1_pct=-0.013774, peaking_1_us=1.5897, err_2_pct=0.46863, peaking_2_us=1.5964, err_3_pct=-0.04821, peaking_3_us=1.5925, err_4_pct=0, peaking_4_us=1.5954
channel ss_hot_fastrc: qref=-9.4837e-15, events_ok=4, err_1_pct=-0.0035116, peaking_1_us=1.6105, err_2_pct=0.036448, peaking_2_us=1.6195, err_3_pct=-0.010228, peaking_3_us=1.6115, err_4_pct=0, peaking_4_us=1.6142
channel ss_cold_fastrc: qref=-9.4788e-15, events_ok=4, err_1_pct=-0.016626, peaking_1_us=1.5958, err_2_pct=0.36301, peaking_2_us=1.6066, err_3_pct=-0.047197, peaking_3_us=1.5974, err_4_pct=0, peaking_4_us=1.6011
channel ff_hot_slowrc: qref=-1.1547e-14, events_ok=4, err_1_pct=-0.0038487, peaking_1_us=2.3232, err_2_pct=0.026358, peaking_2_us=2.319, err_3_pct=-0.008046, peaking_3_us=2.3236, err_4_pct=0, peaking_4_us=2.3242
row function_typical, met on the schematic: 4 events (at least 4) at ss_cold_high; 6 values from 4 to 4
row function, met on the schematic: 4 events (at least 4) at ss_cold_high; 6 values from 4 to 4
```

## noise: ENC and noise shares

signoff sim exited with 0.

```
noise ss_cold_high: onoise_total=0.0010983, qref=-1.1568e-14, enc_e=77.796, gain_mv_fc=88.116, share_pair_e=60.403, share_reset_detector_e=24.913, share_csa_other_e=39.106, share_pole_zero_e=11.345, share_shaper_buffer_e=9.9871, share_bias_e=5.0202, share_other_e=0.042589
noise ff_hot_low: onoise_total=0.0014871, qref=-9.4889e-15, enc_e=86.758, gain_mv_fc=106.99, share_pair_e=71.754, share_reset_detector_e=20.508, share_csa_other_e=41.23, share_pole_zero_e=11.591, share_shaper_buffer_e=9.6677, share_bias_e=5.4871, share_other_e=0.047159
noise ff_cold_low: onoise_total=0.0013522, qref=-9.4864e-15, enc_e=78.393, gain_mv_fc=107.66, share_pair_e=64.019, share_reset_detector_e=20.38, share_csa_other_e=37.938, share_pole_zero_e=10.242, share_shaper_buffer_e=8.6325, share_bias_e=3.5915, share_other_e=0.04232
noise ss_hot_fastrc: onoise_total=0.00151, qref=-9.5281e-15, enc_e=88.844, gain_mv_fc=106.08, share_pair_e=73.931, share_reset_detector_e=20.593, share_csa_other_e=41.531, share_pole_zero_e=11.836, share_shaper_buffer_e=9.7471, share_bias_e=6.5979, share_other_e=0.047295
noise ss_cold_fastrc: onoise_total=0.0013726, qref=-9.4864e-15, enc_e=79.97, gain_mv_fc=107.13, share_pair_e=65.739, share_reset_detector_e=20.36, share_csa_other_e=38.1, share_pole_zero_e=10.409, share_shaper_buffer_e=8.6947, share_bias_e=4.852, share_other_e=0.042243
noise ff_hot_slowrc: onoise_total=0.0011811, qref=-1.1571e-14, enc_e=83.778, gain_mv_fc=87.993, share_pair_e=65.738, share_reset_detector_e=25.088, share_csa_other_e=41.869, share_pole_zero_e=12.607, share_shaper_buffer_e=11.062, share_bias_e=5.7839, share_other_e=0.04739
row enc, met on the schematic: 88.8444 e- rms (at most 150) at ss_hot_fastrc; 6 values from 77.796 to 88.844
row enc_stretch, met on the schematic: 88.8444 e- rms (at most 100) at ss_hot_fastrc; 6 values from 77.796 to 88.844
```
