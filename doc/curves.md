# Typical curves

Written by tools/curves.py (`make curves`) on 2026-12-23, from the commit 2026-12-23 d6dc652. Each section gives the command that was run and every result and row line that signoff printed for it.

## 1. Pulse in each peaking-time code

The modes bench injects 20000 e- at 50 pA in each of the four codes at tt. The plot shows the output of each run against time.

```
signoff sim signoff/telcharge.toml modes --corner tt --out build/records/modes
modes tt: qref=-1.0525e-14, peaking_2us_us=1.9349, gain_2us_mv_fc=98.573, peaking_1us_us=1.1187, gain_1us_mv_fc=130.41, peaking_6us_us=6.0129, gain_6us_mv_fc=38.707, peaking_5us_us=4.8406, gain_5us_mv_fc=47.623, peaking_1us_fullscale_us=1.1265, gain_1us_fullscale_mv_fc=131.3, fullscale_1us_error_pct=0.68809
row peaking_1us, met on the schematic: 1.1187 us (at least 0.75, at most 1.25) at tt
row peaking_6us, met on the schematic: 6.01285 us (at least 4.5, at most 7.5) at tt
```

signoff sim exited with 0 after 6.8 min, and these blocks ran from their schematics: bias, filter, buffer, opamp.

![pulse in each code](codes_tt.png)

## 2. Start-up of the bias cell

The startup bench ramps the supply from 0 V to 3.3 V in 1 us and in 1 ms at tt and records the currents of an NMOS and a PMOS unit device on the bias lines, vref and vgf. The dashed line marks the end of the ramp. The PMOS unit's source sits on a fixed supply, so it conducts fully while vbp is still low early in the ramp, and the plot cuts the currents at twice their operating point. The --at option replaces the rows' own ramps, so the row lines below judge the 1 us and 1 ms ramps.

```
signoff sim signoff/telcharge.toml startup --corner tt --out build/records/startup --at ramp=1u,1m -j 2
startup tt ramp=1u: settle_unit_n_us=1.0182, settle_unit_p_us=0.99864, settle_vref_us=60.577, settle_vgf_us=51.493, settle_us=60.577
startup tt ramp=1m: settle_unit_n_us=0, settle_unit_p_us=0, settle_vref_us=0, settle_vgf_us=36.168, settle_us=36.168
row startup, met on the schematic: 60.5773 us (at most 100) at tt ramp=1u; 2 values from 36.168 to 60.577
row startup_slow, met on the schematic: 60.5773 us (at most 100) at tt ramp=1u; 2 values from 36.168 to 60.577
```

signoff sim exited with 0 after 0.1 min, and these blocks ran from their schematics: bias.

![start-up](startup_tt.png)
