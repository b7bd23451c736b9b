# Crossings of the ranges

Written by tools/crossings.py (`make crossings`) on 2026-12-23, from the commit 2026-12-23 6cdb5ef with uncommitted changes (before the vref pseudo-resistor was shortened), with the drawn core extracted and the other blocks from their schematics. Each bench ran once at every crossing below; every line that signoff printed for a run or a row is kept, failures too.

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
startup ss_cold_high ramp=1u: settle_unit_n_us=1.578, settle_unit_p_us=1.565, settle_vref_us=76.043, settle_vgf_us=62.381, settle_us=76.043
startup ss_cold_high ramp=1m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=47.454, settle_us=47.454
startup ff_hot_low ramp=1u: settle_unit_n_us=1.5396, settle_unit_p_us=1.5212, settle_vref_us=52.892, settle_vgf_us=42.447, settle_us=52.892
startup ff_hot_low ramp=1m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=24.291, settle_us=24.291
startup ff_cold_low ramp=1u: settle_unit_n_us=0.82383, settle_unit_p_us=0.80468, settle_vref_us=57.758, settle_vgf_us=43.642, settle_us=57.758
startup ff_cold_low ramp=1m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=28.113, settle_us=28.113
startup ss_hot_fastrc ramp=1u: settle_unit_n_us=1.7068, settle_unit_p_us=1.6929, settle_vref_us=53.311, settle_vgf_us=41.847, settle_us=53.311
startup ss_hot_fastrc ramp=1m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=23.048, settle_us=23.048
startup ss_cold_fastrc ramp=1u: settle_unit_n_us=0.77241, settle_unit_p_us=0.68717, settle_vref_us=58.598, settle_vgf_us=43.532, settle_us=58.598
startup ss_cold_fastrc ramp=1m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=26.944, settle_us=26.944
startup ff_hot_slowrc ramp=1u: settle_unit_n_us=0.75714, settle_unit_p_us=0.72981, settle_vref_us=74.253, settle_vgf_us=62.128, settle_us=74.253
startup ff_hot_slowrc ramp=1m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=46.509, settle_us=46.509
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
row startup, met on the schematic: 76.0425 us (at most 100) at ss_cold_high ramp=1u; 12 values from 23.048 to 76.043
row startup_slow, met on the schematic: 0 us (at most 100) at ss_cold_high ramp=10m; 12 values from 0 to 0
```

## stability: every feedback loop

signoff sim exited with 1.

```
stability ss_cold_high: csa_pm_deg=78.293, pzc_pm_deg=84.027, sk1_pm_deg=89.355, sk2_pm_deg=93.203, sk_pm_deg=89.355
stability ff_hot_low: csa_pm_deg=75.877, pzc_pm_deg=81.982, sk1_pm_deg=83.298, sk2_pm_deg=86.873, sk_pm_deg=83.298
stability ff_cold_low: csa_pm_deg=75.487, pzc_pm_deg=81.872, sk1_pm_deg=83.423, sk2_pm_deg=87.013, sk_pm_deg=83.423
stability ss_hot_fastrc: csa_pm_deg=75.728, pzc_pm_deg=80.882, sk1_pm_deg=82.208, sk2_pm_deg=85.919, sk_pm_deg=82.208
stability ss_cold_fastrc: csa_pm_deg=75.518, pzc_pm_deg=81.397, sk1_pm_deg=82.385, sk2_pm_deg=86.097, sk_pm_deg=82.385
stability ff_hot_slowrc: csa_pm_deg=78.506, pzc_pm_deg=84.494, sk1_pm_deg=90.211, sk2_pm_deg=94.162, sk_pm_deg=90.211
stability ss_cold_high cdet=0 il=0: the post of bench stability exited with 1: measure stability: run.log: the operating point failed and fell back to a transient; see build/signoff/telcharge.sim.stability/spec/stability/ss_cold_high_cdet_0_il_0/post.log
stability ff_hot_low cdet=0 il=0: csa_pm_deg=76.27, pzc_pm_deg=86.217, sk1_pm_deg=83.291, sk2_pm_deg=86.875, sk_pm_deg=83.291
stability ff_cold_low cdet=0 il=0: csa_pm_deg=72.048, pzc_pm_deg=85.709, sk1_pm_deg=83.418, sk2_pm_deg=87.017, sk_pm_deg=83.418
stability ss_hot_fastrc cdet=0 il=0: csa_pm_deg=71.189, pzc_pm_deg=85.413, sk1_pm_deg=82.192, sk2_pm_deg=85.914, sk_pm_deg=82.192
stability ss_cold_fastrc cdet=0 il=0: csa_pm_deg=69.888, pzc_pm_deg=85.206, sk1_pm_deg=82.378, sk2_pm_deg=86.102, sk_pm_deg=82.378
stability ff_hot_slowrc cdet=0 il=0: csa_pm_deg=73.249, pzc_pm_deg=86.446, sk1_pm_deg=90.213, sk2_pm_deg=94.17, sk_pm_deg=90.213
row csa_phase_margin, met on the schematic: 75.487 deg (at least 60) at ff_cold_low; 6 values from 75.487 to 78.506
row pzc_phase_margin, met on the schematic: 80.8819 deg (at least 60) at ss_hot_fastrc; 6 values from 80.882 to 84.494
row sk_phase_margin, met on the schematic: 82.2083 deg (at least 60) at ss_hot_fastrc; 6 values from 82.208 to 90.211
row csa_phase_margin_unbonded, not measured: 1 of 6 runs gave no value: at ss_cold_high cdet=0 il=0, the post of bench stability exited with 1: measure stability: run.log: the operating point failed and fell back to a transient; see build/signoff/telcharge.sim.stability/spec/stability/ss_cold_high_cdet_0_il_0/post.log
```

## pulse: gain and peaking through every block

signoff sim exited with 0.

```
pulse ss_cold_high: qref=-1.1568e-14, gain_mv_fc=89.551, peaking_us=2.3174, charge_fc=3.529, electrons=22026, csa_rise_ns=127.51, follower_gain=0.82784
pulse ff_hot_low: qref=-9.4889e-15, gain_mv_fc=108.85, peaking_us=1.5929, charge_fc=2.8945, electrons=18066, csa_rise_ns=103.76, follower_gain=0.83064
pulse ff_cold_low: qref=-9.4864e-15, gain_mv_fc=109.48, peaking_us=1.5778, charge_fc=2.8938, electrons=18062, csa_rise_ns=105.25, follower_gain=0.83276
pulse ss_hot_fastrc: qref=-9.4889e-15, gain_mv_fc=108.69, peaking_us=1.5983, charge_fc=2.8946, electrons=18066, csa_rise_ns=106.87, follower_gain=0.82527
pulse ss_cold_fastrc: qref=-9.4864e-15, gain_mv_fc=109.29, peaking_us=1.583, charge_fc=2.8938, electrons=18062, csa_rise_ns=108.33, follower_gain=0.82748
pulse ff_hot_slowrc: qref=-1.1571e-14, gain_mv_fc=89.318, peaking_us=2.3323, charge_fc=3.5299, electrons=22032, csa_rise_ns=122.57, follower_gain=0.83073
pulse ss_cold_high il=1n: qref=-1.1625e-14, gain_mv_fc=90.756, peaking_us=2.3407, charge_fc=3.5464, electrons=22135, csa_rise_ns=125.32, follower_gain=0.8203
pulse ff_hot_low il=1n: qref=-9.4889e-15, gain_mv_fc=110.08, peaking_us=1.6091, charge_fc=2.8946, electrons=18066, csa_rise_ns=103.17, follower_gain=0.82393
pulse ff_cold_low il=1n: qref=-9.4864e-15, gain_mv_fc=111.36, peaking_us=1.5976, charge_fc=2.8938, electrons=18062, csa_rise_ns=104.92, follower_gain=0.82625
pulse ss_hot_fastrc il=1n: qref=-9.4889e-15, gain_mv_fc=109.96, peaking_us=1.6127, charge_fc=2.8946, electrons=18067, csa_rise_ns=105.91, follower_gain=0.81933
pulse ss_cold_fastrc il=1n: qref=-9.4864e-15, gain_mv_fc=111.19, peaking_us=1.6018, charge_fc=2.8939, electrons=18062, csa_rise_ns=107.61, follower_gain=0.82168
pulse ff_hot_slowrc il=1n: qref=-1.1571e-14, gain_mv_fc=90.407, peaking_us=2.3516, charge_fc=3.53, electrons=22032, csa_rise_ns=121.62, follower_gain=0.82197
row gain, met on the schematic: 89.3178 mV/fC (at least 80, at most 120) at ff_hot_slowrc; 6 values from 89.318 to 109.48
row peaking, met on the schematic: 1.57779 us (at least 1.5, at most 2.5) at ff_cold_low; 6 values from 1.5778 to 2.3323
row gain_1na, met on the schematic: 111.355 mV/fC (at least 80, at most 120) at ff_cold_low il=1n; 6 values from 90.407 to 111.36
```

## channel: whole channel, four events at 1 nA

signoff sim exited with 0.

```
channel ss_cold_high: qref=-1.1544e-14, events_ok=4, err_1_pct=-0.020057, peaking_1_us=2.3338, err_2_pct=0.60348, peaking_2_us=2.3479, err_3_pct=-0.056828, peaking_3_us=2.3367, err_4_pct=0, peaking_4_us=2.3429
channel ff_hot_low: qref=-9.5e-15, events_ok=4, err_1_pct=0.0072208, peaking_1_us=1.6054, err_2_pct=-0.030643, peaking_2_us=1.6199, err_3_pct=0.012779, peaking_3_us=1.6081, err_4_pct=0, peaking_4_us=1.6121
channel ff_cold_low: qref=-9.5502e-15, events_ok=4, err_1_pct=-0.0087806, peaking_1_us=1.5924, err_2_pct=0.34981, peaking_2_us=1.6092, err_3_pct=-0.028849, peaking_3_us=1.595, err_4_pct=0, peaking_4_us=1.6008
channel ss_hot_fastrc: qref=-9.4837e-15, events_ok=4, err_1_pct=0.0039101, peaking_1_us=1.6099, err_2_pct=-0.11728, peaking_2_us=1.6256, err_3_pct=0.010273, peaking_3_us=1.6115, err_4_pct=0, peaking_4_us=1.6162
channel ss_cold_fastrc: qref=-9.4974e-15, events_ok=4, err_1_pct=-0.0071414, peaking_1_us=1.5961, err_2_pct=0.22978, peaking_2_us=1.6166, err_3_pct=-0.018536, peaking_3_us=1.5987, err_4_pct=0, peaking_4_us=1.6052
channel ff_hot_slowrc: qref=-1.1547e-14, events_ok=4, err_1_pct=-0.0013977, peaking_1_us=2.3466, err_2_pct=0.20607, peaking_2_us=2.3576, err_3_pct=-0.0056059, peaking_3_us=2.3489, err_4_pct=0, peaking_4_us=2.3537
row function_typical, met on the schematic: 4 events (at least 4) at ss_cold_high; 6 values from 4 to 4
row function, met on the schematic: 4 events (at least 4) at ss_cold_high; 6 values from 4 to 4
```

## noise: ENC and noise shares

signoff sim exited with 0.

```
noise ss_cold_high: onoise_total=0.0011182, qref=-1.1568e-14, enc_e=77.933, gain_mv_fc=89.551, share_pair_e=61.148, share_reset_detector_e=35.15, share_csa_other_e=30.288, share_pole_zero_e=8.1448, share_shaper_buffer_e=7.4892, share_bias_e=7.6937, share_other_e=0.042793
noise ff_hot_low: onoise_total=0.0015308, qref=-9.4889e-15, enc_e=87.774, gain_mv_fc=108.85, share_pair_e=73.166, share_reset_detector_e=28.906, share_csa_other_e=36.311, share_pole_zero_e=7.921, share_shaper_buffer_e=7.366, share_bias_e=8.9442, share_other_e=0.047617
noise ff_cold_low: onoise_total=0.0013922, qref=-9.4864e-15, enc_e=79.369, gain_mv_fc=109.48, share_pair_e=65.314, share_reset_detector_e=28.726, share_csa_other_e=32.462, share_pole_zero_e=6.9741, share_shaper_buffer_e=6.5075, share_bias_e=7.9796, share_other_e=0.042751
noise ss_hot_fastrc: onoise_total=0.0015634, qref=-9.4889e-15, enc_e=89.778, gain_mv_fc=108.69, share_pair_e=75.345, share_reset_detector_e=28.898, share_csa_other_e=36.615, share_pole_zero_e=8.1873, share_shaper_buffer_e=7.3778, share_bias_e=9.2707, share_other_e=0.047781
noise ss_cold_fastrc: onoise_total=0.0014162, qref=-9.4864e-15, enc_e=80.877, gain_mv_fc=109.29, share_pair_e=67.021, share_reset_detector_e=28.638, share_csa_other_e=32.666, share_pole_zero_e=7.1808, share_shaper_buffer_e=6.5236, share_bias_e=8.244, share_other_e=0.042678
noise ff_hot_slowrc: onoise_total=0.0012016, qref=-1.1571e-14, enc_e=83.968, gain_mv_fc=89.318, share_pair_e=66.589, share_reset_detector_e=35.44, share_csa_other_e=33.752, share_pole_zero_e=8.9712, share_shaper_buffer_e=8.4485, share_bias_e=8.3334, share_other_e=0.047622
row enc, met on the schematic: 89.7776 e- rms (at most 150) at ss_hot_fastrc; 6 values from 77.933 to 89.778
row enc_stretch, met on the schematic: 89.7776 e- rms (at most 100) at ss_hot_fastrc; 6 values from 77.933 to 89.778
```
