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

The table below gives every row of the specification at 2 us peaking and 3 pF, and the rows that the project adds. The figures come from the sign-off of signoff/telcharge.toml in `bash .ci/run` on a clean clone of commit 3f5d863 of 2026-12-24, read from the run's values table, at the corners tt (3.3 V, 27 C), ss_cold (3.0 V, 0 C), ss_hot (3.0 V, 70 C) and ff_hot (3.6 V, 70 C), with the core, shaper and buffer extracted from their layouts and the bias and filter blocks from their schematics. Every row was met there but the two on the pending list (signoff/pending). That run's planted faults did not apply to the merged netlists, so it ended in SIGNOFF FAIL. The faults were rewritten in the next commit. On a patched copy of that commit, `signoff sim signoff/telcharge.toml model --corner tt,ss_cold` gave a model error of 40.2 and 40.8 % for mf_lift_short, against 10 %. `signoff run signoff/telcharge.toml --only faults` on that commit caught both planted faults.

| row | limit | tt | all corners | status |
|---|---|---|---|---|
| ENC at 50 pA | at most 150 e- rms | 81.3 | 77.8 to 86.5 (ff_hot) | met |
| charge gain | 80 to 120 mV/fC | 97.0 | 87.0 (ss_hot) to 107.3 | met |
| charge gain at 1 nA (own row) | 80 to 120 mV/fC | 99.3 | 88.2 (ss_hot) to 109.7 | met |
| integral nonlinearity, 0 to 40000 e-, 50 pA and 1 nA | at most 1 % | 0.25 (1 nA) | 0.25 (tt, 1 nA) | met |
| undershoot, 50 pA to 1 nA | at most 2 % | 0.002 | 0.006 (ss_cold, 200 pA) | met |
| undershoot, 20 mismatch samples at 200 pA and 1 nA | at most 2 % | 0.27 | tt only | met |
| peaking time | 1.5 to 2.5 us | 1.93 | 1.60 (ff_hot) to 2.32 | met |
| power | at most 3.0 mW | 1.90 | tt only | met |
| channel function, typical and every corner | 4 events | 4 | 4 | met |
| peaking time, 1 us and 6 us settings | 0.75 to 1.25, 4.5 to 7.5 us | 1.11, 6.02 | tt only | met |
| CSA, pole-zero and Sallen-Key phase margins | at least 60 deg | 86.8, 88.0, 87.4 | 86.4, 87.6 (ss_cold), 85.5 (ff_hot) | met |
| CSA phase margin, unbonded pixel (own row) | at least 60 deg | 72.5 | 70.7 (ss_cold) | met |
| bias start-up with sixteen pixels, 1 us and 1 ms ramps | at most 100 us | 112.7 | 136.0 (ss_cold), 94.6 at ff_hot | missed, pending |
| bias start-up with sixteen pixels, 10 ms and 100 ms ramps (own row) | at most 100 us | 0 | 0 | met |
| channel power-up from 0 V, output settling (own row) | at most 1000 us | 117 | 149 (ss_cold) | met |
| gain after power-up (own row) | 80 to 120 mV/fC | 96.8 | 88.0 to 107.0 | met |
| idle output against supply (own row) | at most 2 e- per mV | 0.69 | tt only | met |
| ENC model against transistor .noise | at most 10 % | 4.6 | 6.9 (ss_hot) | met |
| ENC at tt, stretch | at most 100 e- rms | 81.3 | | met (stretch row) |
| undershoot at 1 nA, stretch | at most 0.5 % | 0.0009 | | met (stretch row) |

### Array

An imaging chip puts sixteen pixels on one bias cell and one filter block, so the shared lines must carry no pixel's signal and no supply ripple. The table gives the case that each row's bench runs. Two and four pixels share one bias cell and filter block in the event benches, which print the idle pixel's largest excursion from its own baseline. Sixteen pixels in step are one extracted pixel whose current into every shared line is counted sixteen times (benches/instep16.inc), which is the array's load when every pixel sees the same input, as under supply ripple, at power-up and in the small signal. The lines bench finds vref's and vrefpz's drops with sixteen pixels from one pixel's line current and each pseudo-resistor's measured current-voltage curve. Every figure comes from the same run, in the 2 us code unless the case names another.

| row (own rows) | case | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|---|
| crosstalk, 40000 e- into one pixel | two pixels, 50 pA | at most 0.5 % | 0.071 | 0.061 | 0.059 | 0.083 | met |
| | two pixels, 1 nA | | 0.077 | 0.080 | 0.070 | 0.086 | met |
| overload, 150000 e- into one pixel | two pixels, 50 pA | at most 400 e- | 81 | 73 | 77 | 97 | met |
| | two pixels, 1 nA | | 69 | 114 | 81 | 81 | met |
| three pixels hit by 40000 e- at once | four pixels, 50 pA | at most 0.5 % | 0.219 | 0.187 | 0.177 | 0.245 | met |
| | four pixels, 1 nA | | 0.228 | 0.214 | 0.204 | 0.255 | met |
| vref drop | sixteen pixels, 50 pA and 1 nA | at most 1 mV | 0.00007 | 0.00009 | 0.00004 | 0.00004 | met |
| vrefpz drop | sixteen pixels, 50 pA and 1 nA | at most 1 mV | 0.051 | 0.053 | 0.027 | 0.033 | met |
| idle output shift from both drops | sixteen pixels, 50 pA and 1 nA | at most 2 mV | 0.072 | 0.075 | 0.038 | 0.047 | met |
| vgf buffer phase margin | sixteen pixels in step, 50 pA | at least 60 deg | 83.4 | 84.0 | 83.6 | 83.0 | met |
| power-up, output settling after a 1 us ramp | sixteen pixels in step, 50 pA | at most 1000 us | 322 | 289 | 225 | 452 | met |
| gain 2 ms after power-up | sixteen pixels in step, 50 pA | 80 to 120 mV/fC | 96.4 | 88.0 | 87.4 | 106.3 | met |
| output against ripple on vdd, 1 kHz to 1 MHz | sixteen pixels in step, 50 pA | at most 0.1 V/V | 0.080 | 0.084 | 0.084 | 0.098 | met |
| the same, 1 us code | sixteen pixels in step, 50 pA | at most 0.1 V/V | 0.166 | | | | missed, pending |
| the same, 6 us code | sixteen pixels in step, 50 pA | at most 0.1 V/V | 0.045 | | | | met |

The event rows meet their aims (0.25 %, 240 e-) except three of four at ff_hot (0.245 % at 50 pA, 0.255 % at 1 nA). About 120 pF of nmos gate on vgf and an eight-unit vgf buffer tail hold the line against a hit pixel's gates (failure note 53). The start-up row with sixteen pixels misses 100 us after a 1 us ramp at tt, ss_cold and ss_hot, because every pixel's CSA comes on about 90 us after the ramp and kicks vgf and vref (failure notes 55 to 57). The 1 us code's supply rejection misses because the drawn CSA output follows vdd by 0.028 V/V at 1 MHz even with every shared line ideal, which the pole-zero stage multiplies by about ten (failure notes 50 and 51). Both rows stand on the pending list with their attempts. The sixteen-pixel records at tt on commit 11592ba are doc/array_transient.md and doc/array_powerup.md, and `make crossings` on the same commit is doc/crossings.md. These predate the vgf and start-up repairs and were not run again.

The whole `bash .ci/run` on 3f5d863 took 34.2 minutes and 177.0 CPU-minutes on 8 cores, without the planted faults, which did not apply. The faults' own phase took about 6 minutes in the sign-off of 56c6348, so the whole run is near 40 minutes and 195 CPU-minutes. That misses the aims of about 30 minutes and 180 CPU-minutes. The start-up bench with sixteen pixels in step (about 33 CPU-minutes at four corners and four ramps) and the event rows at 1 nA are the new load, and the core's own sign-off spent 706 s on its ss_hot step run.

### Area

Each drawn cell's area comes from its own configuration in the same run. The bias and filter blocks are estimated by `python3 tools/block_area.py` (run on commit 3f5d863), which scales each block's device area by the ratio that the drawn core shows, and gives each pixel's share of an array of sixteen and the pixel's local filters with their rppd at the core's 1 um resistor pitch.

| block | area | goal | source |
|---|---|---|---|
| core (CSA and pole-zero stage) | 51,033 um2 | 33,000 um2, missed | drawn, signoff/core.toml |
| shaper (two Sallen-Key sections with op-amps) | 21,218 um2 | 25,000 um2, met | drawn, signoff/shaper.toml |
| buffer | 498 um2 | 1,500 um2, met | drawn, signoff/buffer.toml |
| local vrefpz and vbp filters, per pixel | 3,876 um2 of rppd at the resistor pitch and 6,659 um2 of MIM | inside the 3,000 um2 of lines, with the MIM over devices, missed | devices only |
| pixel, the three cells and the local filters' rppd | 76,625 um2 | 62,500 um2 for a 250 um pitch | sum |
| bias, one per array | 264,000 um2 (16,500 um2 a pixel) | | estimated, with 120 pF of nmos gate on vgf |
| filter, one per array | 235,000 um2 (14,700 um2 a pixel) | | estimated, with 160 pF and 80 pF of MOS capacitor on the tail and cascode gate lines |

The pixel is 14,125 um2 over its pitch, most of it in the core, which has not been compacted yet (signoff/pending), and each pixel's share of the shared blocks, 31,200 um2, has no budget line yet. The pictures of the three cells are doc/core_layout.png, doc/shaper_layout.png and doc/buffer_layout.png.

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
