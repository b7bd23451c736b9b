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

The table below gives every row of the specification at 2 us peaking and 3 pF, and the rows that the project adds. The figures come from the sign-off of signoff/telcharge.toml in `bash .ci/run` on a clean clone of commit 4711c61 of 2026-12-24 (SIGNOFF PASS), read from the run's values table and the model bench's log, at the corners tt (3.3 V, 27 C), ss_cold (3.0 V, 0 C), ss_hot (3.0 V, 70 C) and ff_hot (3.6 V, 70 C), with the core, shaper and buffer extracted from their layouts and the bias and filter blocks from their schematics. The same command on a clean clone of the next design commit, 48f38d7 (documents committed on it as b1b2df2), which moves one block of bench lines into a shared include, gave the same figures and SIGNOFF PASS in 39.9 minutes and 269.3 CPU-minutes. Items still open are listed with their reasons in signoff/pending.

| row | limit | tt | all corners | status |
|---|---|---|---|---|
| ENC at 50 pA | at most 150 e- rms | 80.9 | 77.8 to 86.5 (ff_hot) | met |
| charge gain | 80 to 120 mV/fC | 96.8 | 86.8 (ss_hot) to 107.0 | met |
| charge gain at 1 nA (own row) | 80 to 120 mV/fC | 98.6 | 88.4 (ss_hot) to 109.3 | met |
| integral nonlinearity, 0 to 40000 e-, 50 pA and 1 nA | at most 1 % | 0.12 (1 nA) | 0.12 (tt, 1 nA) | met |
| undershoot, 50 pA to 1 nA | at most 2 % | 0.003 | 0.013 (ff_hot, 1 nA) | met |
| undershoot, 20 mismatch samples at 200 pA and 1 nA | at most 2 % | 0.12 | tt only | met |
| peaking time | 1.5 to 2.5 us | 1.93 | 1.59 (ff_hot) to 2.32 | met |
| power | at most 3.0 mW | 1.79 | tt only | met |
| channel function, typical and every corner | 4 events | 4 | 4 | met |
| peaking time, 1 us and 6 us settings | 0.75 to 1.25, 4.5 to 7.5 us | 1.11, 6.02 | tt only | met |
| CSA, pole-zero and Sallen-Key phase margins | at least 60 deg | 86.7, 88.0, 87.4 | 86.3, 87.6 (ss_cold), 85.5 (ff_hot) | met |
| CSA phase margin, unbonded pixel (own row) | at least 60 deg | 72.5 | 70.7 (ss_cold) | met |
| bias start-up, 1 us and 1 ms ramps | at most 100 us | 73.3 | 96.1 (ss_cold) | met |
| bias start-up, 10 ms and 100 ms ramps (own row) | at most 100 us | 0 | 0 | met |
| channel power-up from 0 V, output settling (own row) | at most 1000 us | 178 | 226 (ss_cold) | met |
| gain after power-up (own row) | 80 to 120 mV/fC | 96.7 | 87.7 to 106.8 | met |
| idle output against supply (own row) | at most 2 e- per mV | 0.69 | tt only | met |
| ENC model against transistor .noise | at most 10 % | 4.8 | 7.2 (ss_hot) | met |
| ENC at tt, stretch | at most 100 e- rms | 80.9 | | met (stretch row) |
| undershoot at 1 nA, stretch | at most 0.5 % | 0.0005 | | met (stretch row) |

### Array

An imaging chip puts sixteen pixels on one bias cell and one filter block, so the shared lines must carry no pixel's signal and no supply ripple. The rows below come from the same run (37.2 minutes and 254.8 CPU-minutes on 8 cores). The crosstalk, overload and simultaneous benches hit pixels on one bias and filter and print the idle pixel's largest excursion from its own baseline. The lines bench finds vref's and vrefpz's drops with sixteen pixels from one pixel's line current and each pseudo-resistor's measured current-voltage curve, and the idle output's shift that they cause. The vgf buffer bench opens the buffer's loop in the bias cell with one extracted pixel whose current into every shared line is counted sixteen times, and the powerup16 bench powers the same array up from 0 V with a 1 us ramp.

| row (own rows) | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| crosstalk, 40000 e- into one of two pixels | at most 0.5 % | 0.125 | 0.102 | 0.113 | 0.149 | met |
| overload, 150000 e- into one of two pixels | at most 400 e- | 184 | 158 | 190 | 210 | met |
| three of four pixels hit by 40000 e- | at most 0.5 % | 0.296 | 0.251 | 0.265 | 0.323 | met |
| vref drop, sixteen pixels, 50 pA and 1 nA | at most 1 mV | 0.00006 | 0.00007 | 0.00002 | 0.00005 | met |
| vrefpz drop, sixteen pixels, 50 pA and 1 nA | at most 1 mV | 0.044 | 0.057 | 0.028 | 0.032 | met |
| idle output shift from both drops | at most 2 mV | 0.062 | 0.080 | 0.039 | 0.045 | met |
| vgf buffer phase margin, sixteen pixels | at least 60 deg | 78.6 | 78.1 | 80.1 | 79.5 | met |
| sixteen pixels' power-up, output settling | at most 1000 us | 391 | 484 | 448 | 303 | met |
| sixteen pixels' gain after power-up | 80 to 120 mV/fC | 96.0 | 87.6 | 87.0 | 105.8 | met |
| output against ripple on vdd, 1 kHz to 1 MHz | at most 0.1 V/V | 0.065 | 0.071 | 0.085 | 0.075 | met |

The supply rejection is met at every corner, after the shaper op-amps' indirect compensation and larger capacitors on the CSA tail and cascode gate lines (failure notes 45 and 48); it misses the 0.03 V/V aim. The overload figure meets its 240 e- aim at every corner. The three-of-four figure meets its limit but misses its 0.25 % aim at every corner. At tt it rose from 0.105 % (failure note 47) to 0.296 % when the supply-rejection changes were merged (failure notes 45 and 48), and the crosstalk from 0.083 to 0.125 %; the larger tail-line capacitor alone raised the crosstalk to 0.106 % (failure note 48). The sixteen-pixel records at tt on commit 11592ba are doc/array_transient.md (`make array-transient`: the worst of fifteen idle pixels moves by 0.071 % of the hit pulse) and doc/array_powerup.md (`make array-powerup`: every output settles 400 us after the ramp), both with the core, shaper and buffer extracted and the bias and filter from their schematics. `make crossings` on the same commit met every row at every crossing (doc/crossings.md), the unbonded pixel at ss, 3.0 V, 0 C with best-case passives included.

### Area

Each drawn cell's area comes from its own configuration, as `bash .ci/run` on commit 4711c61 of 2026-12-24 signed it off. The bias and filter blocks are estimated by `python3 tools/block_area.py` (run on commit 4711c61), which scales each block's device area by the ratio that the drawn core shows, and serve a whole array of sixteen pixels.

| block | area | goal | source |
|---|---|---|---|
| core (CSA and pole-zero stage) | 51,033 um2 | 33,000 um2, missed | drawn, signoff/core.toml |
| shaper (two Sallen-Key sections with op-amps) | 21,218 um2 | 25,000 um2, met | drawn, signoff/shaper.toml |
| buffer | 498 um2 | 1,500 um2, met | drawn, signoff/buffer.toml |
| pixel, the three cells | 72,749 um2 | 62,500 um2 for a 250 um pitch, with 3,000 um2 of lines | sum |
| local vrefpz and vbp filters, per pixel | 1,938 um2 of rppd and 6,658 um2 of MIM | inside the 3,000 um2 of lines, with the MIM over devices | devices only |
| bias, one per array | 191,000 um2 | | estimated |
| filter, one per array | 231,000 um2 | | estimated; 160 pF and 80 pF of MOS capacitor on the tail and cascode gate lines |

The pixel is 10,249 um2 over its pitch before the lines between the cells, all of it in the core, which has not been compacted yet (signoff/pending). The pictures of the three cells are doc/core_layout.png, doc/shaper_layout.png and doc/buffer_layout.png.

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
