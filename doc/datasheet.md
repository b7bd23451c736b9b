# telcharge readout channel datasheet

## 1. Description

telcharge converts the charge of one CdTe or CdZnTe pixel into a shaped voltage pulse for an ADC. It collects electrons from an anode pixel, so charge arrives as a negative step at the input and the detector's dark current (50 pA to 1 nA) flows out of the input. The output pulse is negative-going from a baseline near 1.41 V. The channel is built on the 3.3 V sg13_hv devices of IHP SG13G2, runs from 3.0 to 3.6 V and 0 to 70 C, and draws 1.65 mW at typical.

Unless a figure names another run, it comes from `signoff run signoff/telcharge.toml` on the commit of 2026-12-23, with the CSA and pole-zero core extracted from its layout and the other blocks from their schematics. Section 7 gives the drawn core's own figures from `signoff run signoff/core.toml` on the same commit. The row-by-row results are in the README.

## 2. Pins

The channel subcircuit (spice/channel.spice) has the following pins.

| pin | direction | function |
|---|---|---|
| in | input | detector anode, dc coupled |
| inj | input | test charge injection through Cinj (10.5 fF) |
| out | output | shaped pulse into the ADC input, 5 pF |
| tp1, tp0 | static input | peaking-time code, 3.3 V CMOS levels |
| vdd, vss | supply | 3.0 to 3.6 V |

## 3. Operation

### 3.1 Charge-sensitive amplifier

A PMOS differential folded cascode amplifies the input against vref. The input pair carries 125 uA per device at a gm/Id of 18, and its gate capacitance of 1.05 pF sits near a third of the detector's. Cf is 49.6 fF of MIM, so the CSA step is 20 mV/fC. A PMOS follower inside the loop drives the 10 pF of the pole-zero capacitor, which keeps the CSA's 10-90 % rise at 115 ns at typical. The reset transistor Mf (2 um by 10 um, bulk at its source) runs in weak inversion and carries the detector current, so the CSA output sits 0.15 to 0.27 V above vref from 50 pA to 1 nA.

The folding sinks, the tail and the follower source are biased from low-density references of their own (sink unit 4 um by 12 um, tail unit 4 um by 3 um), so their gm per current is low and their noise small. A replica on 110 kohm sets the NMOS cascode gate so that the sinks keep 0.55 V across them, and the cascodes (96 um by 2 um) stay out of triode when the CSA output sits at vref with no leakage. These gate lines come from a filter block (spice/filter.spice) that low-passes each by 4 Mohm and 20 pF of short-finger MOS capacitor, because their current noise otherwise reaches the floating input through the input device's gate capacitance. One filter block serves a whole array.

### 3.2 Pole-zero stage

200 separate copies of Mf carry 200 times the CSA's reset current into the virtual ground of an amplifier, and Cpz (200 MIM units identical to Cf) carries the fast part of the step. Both parts add to exactly 200 times the input charge, whatever the leakage and however nonlinear the reset is, so the stage output is a pure exponential of tau0 = Rs Cs = 1.5 us. Cs is 0.98 pF, giving a gain of 10.1. Rs (1.52 Mohm) and Rb (2.17 Mohm) are rppd in eight segments each, and Rb lifts the baseline to 1.7 vref. The amplifier is a PMOS-input two-stage Miller amplifier of 60 uA, compensated for unity feedback because Cpz decouples at high frequency.

### 3.3 Shaper and output

Two unity-gain Sallen-Key sections, Q 0.52 first and Q 0.81 second, give a Bessel-like fourth-order response with no undershoot. Each uses a two-stage NMOS-input op-amp of 25 uA. The output is an NMOS source follower of 40 uA with a gain of 0.84.

### 3.4 Bias

A constant-gm reference with start-up sets a 5 uA unit current and the cascode gates. vref comes from two unit currents through matched rppd and an NMOS VGS multiplier, so it does not follow the supply, and sits at 1.42 to 1.54 V over the corners. It is filtered by a MOS pseudo-resistor of about 5 Gohm and 20.8 pF. A bypass held by the start-up circuit shorts the filter through 500 kohm until vdd clears the Mf replica by about 0.8 V, and a timer keeps it closed for 1 to 2 ms after that, so slow supply ramps cannot release vref early. vgf comes from ten replicas of Mf through a buffer.

The table gives the start-up and power-up figures. Start-up is the bias cell's currents, vref and vgf within 2 % of their operating point after the ramp. Power-up is the whole channel from a 0 V supply with no nodeset, the output within 1 % of full scale of its operating point, and the gain of a 20000 e- event 2 ms after the ramp.

| ramp | start-up, tt | start-up, worst | power-up settling, tt | power-up settling, worst | gain after power-up |
|---|---|---|---|---|---|
| 1 us | 60.6 us | 73.7 us (ss_cold) | 418 us | 622 us (ss_cold) | 89.4 to 110.3 mV/fC |
| 1 ms | 36.2 us | 43.6 us (ss_cold) | | | |
| 10 ms | 0 | 0 | 0 | 0 | |
| 100 ms | 0 | 0 | | | |

### 3.5 Baseline

The idle output moves with the supply and the leakage as the table gives, from the baseline bench at tt (dc points of the idle channel from 3.0 to 3.6 V and from 50 pA to 1 nA). Every bench subtracts a pre-pulse baseline, but a peak detector downstream reads absolute levels.

| sensitivity | value |
|---|---|
| output against supply | 10.8 mV/V |
| the same in input charge | 0.69 e- per mV of supply |
| output against leakage | -0.25 mV/pA (15.8 e- per pA) |

### 3.6 Noise

The noise bench prints each device group's share of the ENC from the .noise summary. The table gives them at tt, 3 pF, 2 us and 50 pA; the shares add up in quadrature to the total.

| group | share |
|---|---|
| CSA input pair | 65.9 e- |
| Mf and detector shot noise | 32.0 e- |
| other CSA devices and the filter block | 32.8 e- |
| pole-zero stage | 8.0 e- |
| shaper and buffer | 7.4 e- |
| bias | 8.8 e- |
| total | 81.4 e- |

The schematic core gave 91.3 e- at tt before the gain was centred (`signoff sim signoff/telcharge.toml noise --corner tt`). The extracted input pair reads 66 e- against 75 e- on the schematic, because the pair is drawn as 50 single-finger devices whose bulk, well and gate resistances add far less noise in the kit's model than those of one 50-finger device.

## 4. Peaking-time codes

The peaking time is selected by switching segments of the Sallen-Key resistor chains. The pole-zero time constant is not switched, so the gain changes with the code. The table gives the modes bench at typical with 20000 e- at 50 pA.

| tp1 tp0 | peaking time | gain |
|---|---|---|
| 0 0 | 1.93 us | 98.6 mV/fC |
| 0 1 | 1.12 us | 130.3 mV/fC |
| 1 0 | 5.31 us | 44.4 mV/fC |
| 1 1 | 4.84 us | 47.6 mV/fC |

A full-scale pulse (40000 e-) at 1 nA in the 1 us code reads 0.7 % above the gain at 20000 e-.

## 5. Typical pulse

The figure shows the CSA output and the channel output for 20000 e- at 2 us peaking, 3 pF and 50 pA at the typical corner (`make pulse`, commit of 2026-12-22). The CSA output decays slowly through Mf while the output returns to its baseline with no undershoot.

![pulse at typical](pulse_tt.png)

## 6. Departures from the published architecture

The published channel (IDeF-X V1.0, section II and Fig. 1) is in a 0.35 um CMOS process. The differences block by block follow.

| block | IDeF-X V1.0 | telcharge | reason |
|---|---|---|---|
| process | 0.35 um CMOS, 3.3 V | SG13G2 sg13_hv devices, 3.0 to 3.6 V | the pixel chip's process |
| CSA | folded cascode, PMOS input | PMOS differential folded cascode with a follower output, low-density sink and tail references and filtered bias gates | vref defines the input level, the follower drives 10 pF of Cpz with a fast rise, and the references and filters keep bias noise out of the floating input |
| reset | subthreshold PMOS | the same, bulk at its source | no body effect and no supply coupling into the input through the well |
| pole-zero | compensated stage after De Geronimo and O'Connor | 200 separate reset copies, Cpz of 200 MIM units identical to Cf | separate copies keep their own mismatch, and identical units hold the capacitor ratio at every corner |
| shaper | two Sallen-Key sections, eight peaking times | two Sallen-Key sections, four codes (1, 2, about 5 and 6 us) | the specification asks for 1, 2 and 6 us |
| output | buffer | NMOS source follower into 5 pF | drives the ADC input of the pixel chip |
| bias | per channel | bias and filter blocks shared by an array, vref independent of the supply | area per pixel, and a baseline that does not follow the supply |
| power | 2.26 mW per channel | 1.65 mW | the pixel chip's budget |

## 7. Core layout

The CSA and pole-zero core (cell core) is drawn from the kit's PCells (pmosHV, nmosHV, rppd and cmim) by a KLayout script with straight wires from Metal1 to TopMetal2, and is checked alone by `signoff run signoff/core.toml`: KLayout DRC, LVS against spice/core.spice, capacitance extraction and one row on the extracted core at the four corners.

The 200 pole-zero transistors and Mf form an array of 11 by 19 slots with Mf in the middle. Mf has a well of its own, because its body is csafb while the units' body is csa, so the eight slots around it stay empty. The 201 MIM units of Cf and Cpz (5.7 um square each) lie above the transistors in a 17 by 13 array with Cf in the middle, so both arrays share one centroid. The eight slots around Cf and three at each corner are left out, which keeps the Cpz bottom plates (vg) away from Cf's bottom plate (in): beside Cf they took 6 % off the CSA step at tt. The input pair is drawn as ten pieces per device in ABBA order between two dummies, on one well with taps above and below, because its 20 um fingers are longer than the latch-up distance. Rs and Rb are 72 straight rppd pieces in series (32 of 92.075 um and 40 of 105.24 um) on a 1 um pitch, with Cs and the pole-zero amplifier's Cc above them. The tail and the sinks are drawn as equal pieces in parallel, and the CSA's cascodes and follower sit below the pole-zero amplifier. Every device's Metal2 rails land on Metal3 lines beside its block, and Metal4 lines along the bottom join the lines of one net.

The table gives the figures of the configuration's run. The CSA step is the step at the CSA output over the injected charge, with 3 pF, 50 pA and the bias and filter cells, and its row asks for 16 to 24 mV/fC.

| figure | value |
|---|---|
| area | 51,033 um2 (220.6 by 231.4 um) |
| wiring capacitance | 4,883 fF |
| CSA step at tt, ss_cold, ss_hot and ff_hot | 19.42, 17.64, 17.60 and 21.63 mV/fC |

The schematic core gives 20.9 mV/fC at tt, and the input's wiring (126 fF, of it 1.5 fF to csa and 4.9 fF to vg) accounts for the difference. The area is 1.8 times the plan's 170 um square. The sinks of the noise repair (two devices of 112 um by 12 um) fill seven rows of the stack, the resistors 72 by 110 um and the Metal3 lines about 50 um of the width.

![core layout](core_layout.png)
