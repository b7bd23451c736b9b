# telcharge

telcharge is a one-channel analog readout for pixelated CdTe and CdZnTe X-ray sensors, in IHP SG13G2 on the 3.3 V sg13_hv MOS devices. It follows the published IDeF-X architecture: a charge-sensitive amplifier with continuous subthreshold reset, a fully compensated pole-zero stage, a fourth-order Sallen-Key shaper with three peaking times and a source-follower output for a 5 pF ADC input. An imaging chip tiles it once per pixel, so the design aims at noise per milliwatt.

The channel is hand-written SPICE on the kit's own devices. The CSA and pole-zero core is drawn from the kit's PCells by a KLayout script and signed off alone (DRC, LVS, extraction and its step per femtocoulomb in signoff/core.toml), and the channel simulates that extracted core with the other blocks from their schematics.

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

The table below gives every row of the specification at 2 us peaking and 3 pF, and the rows that the project adds. The figures come from `signoff run signoff/telcharge.toml` on commit cc839b9 of 2026-12-23 (SIGNOFF PASS, both planted faults caught), at the corners tt (3.3 V, 27 C), ss_cold (3.0 V, 0 C), ss_hot (3.0 V, 70 C) and ff_hot (3.6 V, 70 C), with the core extracted from its layout and the other blocks from their schematics. The datasheet (doc/datasheet.md) gives each figure at every corner. Items still open are listed with their reasons in signoff/pending.

| row | limit | tt | all corners | status |
|---|---|---|---|---|
| ENC at 50 pA | at most 150 e- rms | 81.4 | 78.1 to 87.5 (ff_hot) | met |
| charge gain | 80 to 120 mV/fC | 98.6 | 89.1 (ss_hot) to 109.1 | met |
| charge gain at 1 nA (own row) | 80 to 120 mV/fC | 100.5 | 90.2 to 110.5 (ff_hot) | met |
| integral nonlinearity, 0 to 40000 e-, 50 pA and 1 nA | at most 1 % | 0.13 (1 nA) | 0.16 (ss_cold, 1 nA) | met |
| undershoot, 50 pA to 1 nA | at most 2 % | 0.0001 | 0.0002 | met |
| undershoot, 20 mismatch samples at 200 pA and 1 nA | at most 2 % | 0.11 | tt only | met |
| peaking time | 1.5 to 2.5 us | 1.93 | 1.59 (ff_hot) to 2.34 | met |
| power | at most 3.0 mW | 1.65 | tt only | met |
| channel function, typical and every corner | 4 events | 4 | 4 | met |
| peaking time, 1 us and 6 us settings | 0.75 to 1.25, 4.5 to 7.5 us | 1.12, 6.01 | tt only | met |
| CSA, pole-zero and Sallen-Key phase margins | at least 60 deg | 77.3, 83.2, 86.2 | 76.0, 81.9, 82.3 (ff_hot) | met |
| CSA phase margin, unbonded pixel (own row) | at least 60 deg | 70.3 | 68.6 (ss_cold) | met |
| bias start-up, 1 us and 1 ms ramps | at most 100 us | 60.6 | 73.7 (ss_cold) | met |
| bias start-up, 10 ms and 100 ms ramps (own row) | at most 100 us | 0 | 0 | met |
| channel power-up from 0 V, output settling (own row) | at most 1000 us | 418 | 620 (ss_cold) | met |
| gain after power-up (own row) | 80 to 120 mV/fC | 98.5 | 89.5 to 110.3 | met |
| idle output against supply (own row) | at most 2 e- per mV | 0.69 | tt only | met |
| ENC model against transistor .noise | at most 10 % | 3.8 | 6.1 (ss_hot) | met |
| ENC at tt, stretch | at most 100 e- rms | 81.4 | | met (stretch row) |
| undershoot at 1 nA, stretch | at most 0.5 % | 0.0001 | | met (stretch row) |

The drawn core signs off alone with `signoff run signoff/core.toml` (SIGNOFF PASS on commit cae0a67, and unchanged since): zero DRC errors, an LVS match and a CSA step of 17.6 to 21.6 mV/fC over the corners. Its area and the estimated areas of the other blocks (from `python3 tools/block_area.py`, which scales each block's device area by the ratio that the drawn core shows) follow. The bias and filter blocks serve a whole array, so a pixel holds the core, the shaper and the buffer.

| block | area | source |
|---|---|---|
| core (CSA and pole-zero stage) | 51,033 um2 | drawn, signoff/core.toml |
| two Sallen-Key sections with op-amps | 29,400 um2 | estimated |
| buffer | 300 um2 | estimated |
| bias, one per array | 48,200 um2 | estimated |
| filter, one per array | 73,500 um2 | estimated |

## Use

The channel at typical, with a plot of its pulse in build/pulse_tt.png:

    make pulse

The core's layout in build/gds/core.gds, and its picture in doc/core_layout.png:

    make layout
    make layout-png

Recorded runs outside CI, each written to doc/ with the command and commit that made it:

    make rs-segments          # Rs as 1, 8 and 16 segments (doc/rs_segments.md)
    make cf-wiring            # 1 fF of wiring across Cf (doc/cf_wiring.md)
    make crossings            # shortest benches at the crossings of the ranges (doc/crossings.md)
    make linearity-record     # 40 charges to 40000 e- at tt, 50 pA and 1 nA (doc/linearity.md)
    make model-record         # ENC model against capacitance and leakage at tt (doc/model.md)
    make curves               # pulse in each code and bias start-up at tt (doc/curves.md)

The whole check that CI runs (build from source, tests, sign-off of every configuration, pending list):

    bash .ci/run

## Tools

`signoff` is a required tool. It is the project's sign-off, and only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. The build also needs ngspice 45, OpenVAF, KLayout (the core is drawn in the build), GNU make, Python 3.11 or newer with NumPy, matplotlib and pytest and the IHP SG13G2 kit under `$PDK_ROOT`.

## Files

| folder | contents |
|---|---|
| spice | the blocks, one hand-written subcircuit file each, and the channel |
| veriloga | the detector's leakage model, compiled by OpenVAF in the build |
| benches | the ngspice benches and their shared fixture |
| telcharge | the measurement modules that the benches' post scripts run, and the ENC model with its command bench |
| tools | nodeset generator, pole-zero bank writer, core layout script, plots, block areas and the recorded runs (Rs segmentation, Cf wiring, crossings, linearity, model, curves) |
| signoff | the configuration, the locked limits and the pending list |
| doc | datasheet, design review table, design failures, recorded runs |
