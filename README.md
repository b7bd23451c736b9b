# telcharge

telcharge is a one-channel analog readout for pixelated CdTe and CdZnTe X-ray sensors, in IHP SG13G2 on the 3.3 V sg13_hv MOS devices. It follows the published IDeF-X architecture: a charge-sensitive amplifier with continuous subthreshold reset, a fully compensated pole-zero stage, a fourth-order Sallen-Key shaper with three peaking times and a source-follower output for a 5 pF ADC input. An imaging chip tiles it once per pixel, so the design aims at noise per milliwatt.

The channel is hand-written SPICE on the kit's own devices. It is simulated from the schematic. The CSA and pole-zero core is drawn from the kit's PCells by a KLayout script and signed off alone (DRC, LVS, extraction and its step per femtocoulomb); the channel does not yet simulate the extracted core.

```
 detector          +---------+   +-------------+   +-------+   +-------+   +--------+
 3 pF + leakage -->|   csa   |-->|     pzc     |-->|  sk1  |-->|  sk2  |-->| buffer |--> out (5 pF ADC)
 inj --||-- Cinj ->| pair,Mf |   | 200 x Mf    |   | Q 0.52|   | Q 0.81|   +--------+
                   | Cf, SF  |   | Cpz,Cs,Rs,Rb|   +-------+   +-------+
                   +---------+   +-------------+       ^ tp1 tp0
                        ^               ^              |
                   +-------------------------------------------+
                   | bias: constant-gm, start-up, vref, vgf    |
                   +-------------------------------------------+
```

## Results

The table below gives every row of the specification at 2 us peaking and 3 pF. The figures come from `signoff run signoff/telcharge.toml` on the commit of 2026-12-22, at the corners tt (3.3 V, 27 C), ss_cold (3.0 V, 0 C), ss_hot (3.0 V, 70 C) and ff_hot (3.6 V, 70 C), from the schematic. Pending rows are listed with their reasons in signoff/pending.

| row | limit | tt | worst corner | status |
|---|---|---|---|---|
| ENC at 50 pA | at most 150 e- rms | 115.7 | 126.7 (ff_hot) | met on the schematic; the extracted core is pending |
| charge gain | 80 to 120 mV/fC | 103.5 | 91.8 to 115.2 | met |
| integral nonlinearity, 0 to 40000 e- | at most 1 % | 0.73 (1 nA) | 0.81 (ss_cold, 1 nA) | met |
| undershoot, 50 pA to 1 nA | at most 2 % | 0.00003 | 0.00006 | met |
| undershoot, 20 mismatch samples at 200 pA and 1 nA | at most 2 % | 0.054 | tt only | met |
| peaking time | 1.5 to 2.5 us | 1.93 | 1.59 (ff_hot) to 2.34 | met |
| power | at most 3.0 mW | 1.58 | tt only | met |
| channel function at typical | 4 events | 4 | tt only | met |
| channel function at every corner | 4 events | 4 | 3 (ss_cold) | pending |
| peaking time, 1 us setting | 0.75 to 1.25 us | 1.14 | tt only | met |
| peaking time, 6 us setting | 4.5 to 7.5 us | 5.20 | tt only | met |
| CSA phase margin | at least 60 deg | 79.0 | 78.3 (ff_hot) | met |
| pole-zero amplifier phase margin | at least 60 deg | 85.2 | 84.2 (ff_hot) | met |
| Sallen-Key op-amp phase margin | at least 60 deg | 87.2 | 83.9 (ff_hot) | met |
| bias start-up, 1 us and 1 ms ramps | at most 100 us | 50.8 | 61.4 (ss_hot) | met |
| noise model against .noise | at most 10 % | | | pending: the model is not built |
| ENC at tt, stretch | at most 100 e- rms | 115.7 | | missed (stretch row) |
| undershoot at 1 nA, stretch | at most 0.5 % | 0.00003 | | met (stretch row) |

## Use

The channel at typical, with a plot of its pulse in build/pulse_tt.png:

    make pulse

The core's layout in build/gds/core.gds, and its picture in doc/core_layout.png:

    make layout
    make layout-png

The whole check that CI runs (build from source, tests, sign-off of every configuration, pending list):

    bash .ci/run

## Tools

`signoff` is a required tool. It is the project's sign-off, and only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. The build also needs ngspice 45, OpenVAF, GNU make, Python 3 with NumPy and pytest (matplotlib for the plot) and the IHP SG13G2 kit under `$PDK_ROOT`.

## Files

| folder | contents |
|---|---|
| spice | the blocks, one hand-written subcircuit file each, and the channel |
| veriloga | the detector's leakage model, compiled by OpenVAF in the build |
| benches | the ngspice benches and their shared fixture |
| telcharge | the measurement module that the benches' post scripts run |
| tools | nodeset generator, pole-zero bank writer, core layout script, plots and the Rs segmentation run |
| signoff | the configuration, the locked limits and the pending list |
| doc | datasheet, design review table, design failures, recorded runs |
