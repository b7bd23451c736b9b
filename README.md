# telcharge

telcharge is a one-channel analog readout for pixelated CdTe and CdZnTe X-ray sensors, in IHP SG13G2 on the 3.3 V sg13_hv MOS devices. It follows the published IDeF-X architecture: a charge-sensitive amplifier with continuous subthreshold reset, a fully compensated pole-zero stage, a fourth-order Sallen-Key shaper with three peaking times and a source-follower output for a 5 pF ADC input. An imaging chip tiles it once per pixel, so the design aims at noise per milliwatt.

The channel is hand-written SPICE on the kit's own devices. A pixel holds three drawn cells: the CSA and pole-zero core, the shaper (both Sallen-Key sections with their op-amps) and the output buffer. Each is drawn from the kit's PCells by a KLayout script and signed off alone (DRC, LVS, extraction, one row on the cell alone and its area as a goal, in signoff/core.toml, signoff/shaper.toml and signoff/buffer.toml). One bias cell and one filter block serve a whole array, and they stay schematics. The channel configuration (signoff/telcharge.toml) simulates the three extracted cells at every corner.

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

### Array

An imaging chip puts sixteen pixels on one bias cell and one filter block. Two benches check that the shared lines carry no pixel's signal. The crosstalk bench hits one of two pixels with 40000 e- and prints the other's largest excursion from its own baseline. The array bench solves sixteen idle pixels and a lone channel in one operating point and prints vref's drop below its source and the largest output shift from the lone channel. The figures below come from `signoff sim signoff/telcharge.toml crosstalk --corner C` at each corner on commit 18997cc of 2026-12-23.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| crosstalk, % of the hit pulse (own row) | at most 0.5 | 0.160 | 0.132 | 0.154 | 0.187 |
| the same in input electrons | | 64.3 | 58.0 | 68.0 | 67.3 |

The array rows (vref drop at most 1 mV, output shift at most 2 mV) are not in the sign-off yet, because the sixteen-pixel operating point on the extracted cells had not finished after 20 CPU-minutes a corner; they stand in signoff/pending and run with `make array CORNER=tt`. With the core from its schematic they gave 0.91 and 0.56 mV at tt, 0.65 and 0.71 mV at ss_cold and 0.32 and 0.45 mV at ff_hot (`signoff sim ... array`, same tree). The results table above predates the array repairs (a separate pole-zero reference line, isolated vgf gates, a larger vref filter and decoupled bias lines), which moved the gain by about -1 % (97.4 mV/fC at tt in the crosstalk run). The sign-off run in CI gives every current figure in build/signoff/telcharge/.

### Area

Each drawn cell's area comes from its own configuration, as `bash .ci/run` on commit 14d720e of 2026-12-23 signed it off (core 51,033 um2 again on commit 18997cc). The bias and filter blocks are estimated by `python3 tools/block_area.py`, which scales each block's device area by the ratio that the drawn core shows, and serve a whole array of sixteen pixels.

| block | area | goal | source |
|---|---|---|---|
| core (CSA and pole-zero stage) | 51,033 um2 | 33,000 um2, missed | drawn, signoff/core.toml |
| shaper (two Sallen-Key sections with op-amps) | 22,153 um2 | 25,000 um2, met | drawn, signoff/shaper.toml |
| buffer | 498 um2 | 1,500 um2, met | drawn, signoff/buffer.toml |
| pixel, the three cells | 73,684 um2 | 62,500 um2 for a 250 um pitch, with 3,000 um2 of lines | sum |
| bias, one per array | 147,000 um2 | | estimated |
| filter, one per array | 73,500 um2 | | estimated |

The pixel is 11,184 um2 over its pitch before the lines between the cells, all of it in the core, which has not been compacted yet (signoff/pending). The pictures of the three cells are doc/core_layout.png, doc/shaper_layout.png and doc/buffer_layout.png.

## Use

The channel at typical, with a plot of its pulse in build/pulse_tt.png:

    make pulse

The drawn cells' layouts in build/gds/, and their pictures in doc/CELL_layout.png:

    make layout
    make layout-png

Recorded runs outside CI, each written to doc/ with the command and commit that made it:

    make rs-segments          # Rs as 1, 8 and 16 segments (doc/rs_segments.md)
    make cf-wiring            # 1 fF of wiring across Cf (doc/cf_wiring.md)
    make crossings            # shortest benches at the crossings of the ranges (doc/crossings.md)
    make linearity-record     # 40 charges to 40000 e- at tt, 50 pA and 1 nA (doc/linearity.md)
    make model-record         # ENC model against capacitance and leakage at tt (doc/model.md)
    make curves               # pulse in each code and bias start-up at tt (doc/curves.md)
    make array-transient      # sixteen pixels at tt, one hit by 40000 e- (doc/array_transient.md)
    make array-powerup        # sixteen pixels from a 0 V supply at tt (doc/array_powerup.md)
    make isolation            # the vgf isolation pmos's resistance at every corner
    make ripple-plot          # supply rejection at tt (doc/ripple_tt.png)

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
| tools | nodeset generator, pole-zero bank writer, layout scripts, plots, block areas and the recorded runs (Rs segmentation, Cf wiring, crossings, linearity, model, curves, sixteen-pixel array) |
| signoff | the configuration, the locked limits and the pending list |
| doc | datasheet, design review table, design failures, recorded runs |
