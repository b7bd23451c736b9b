# telcharge readout channel datasheet

## 1. Description

telcharge converts the charge of one CdTe or CdZnTe pixel into a shaped voltage pulse for an ADC. It collects electrons from an anode pixel, so charge arrives as a negative step at the input and the detector's dark current (50 pA to 1 nA) flows out of the input. The output pulse is negative-going from a baseline near 1.46 V. The channel is built on the 3.3 V sg13_hv devices of IHP SG13G2, runs from 3.0 to 3.6 V and 0 to 70 C, and draws 1.79 mW at typical.

A charge-sensitive amplifier with a continuous subthreshold reset is followed by a fully compensated pole-zero stage, a fourth-order Sallen-Key shaper with four peaking-time codes and a source follower. The CSA and the pole-zero stage form one drawn core cell. The other blocks are hand-written SPICE on the kit's devices, and the bias and filter blocks are shared by an array.

Unless a figure names another run, it comes from the sign-off of signoff/telcharge.toml in `bash .ci/run` on commit 4711c61 of 2026-12-24, with the core, shaper and buffer extracted from their layouts and the bias and filter blocks from their schematics. Section 10 gives the drawn core's own figures from `signoff run signoff/core.toml` on commit cae0a67 of 2026-12-23; the core has not changed since. Figures marked model come from the ENC model of section 7.2, which the same run fits at each corner.

## 2. Pins

The channel subcircuit (spice/channel.spice) has the following pins.

| pin | direction | function |
|---|---|---|
| in | input | detector anode, dc coupled |
| inj | input | test charge injection through Cinj (10.5 fF) |
| out | output | shaped pulse into the ADC input, 5 pF |
| tp1, tp0 | static input | peaking-time code, 3.3 V CMOS levels |
| vdd, vss | supply | 3.0 to 3.6 V |

## 3. Operating conditions

The channel is specified over the conditions below. The corners of sign-off are tt (3.3 V, 27 C), ss_cold (3.0 V, 0 C), ss_hot (3.0 V, 70 C) and ff_hot (3.6 V, 70 C), with the kit's resistors and capacitors at their slow values in the slow corners and their fast values in the fast one.

| parameter | min | typical | max | unit |
|---|---|---|---|---|
| supply vdd | 3.0 | 3.3 | 3.6 | V |
| temperature | 0 | 27 | 70 | C |
| detector capacitance | | 3 | | pF |
| detector leakage, specified | 0.05 | | 1 | nA |
| detector leakage, working (model record at tt) | 0 | | 3 | nA |
| input charge per event | 0 | | 40000 | e- |
| output load | | 5 | | pF |

Every figure is specified at 3 pF. The ENC model covers 0 to 10 pF (section 7.2). At 10 nA the pulse collapses, so the channel's working range ends between 3 and 10 nA.

## 4. Electrical characteristics

The table gives every row of the specification and the project's own rows at 2 us peaking, 3 pF and 50 pA unless the row says otherwise, at the four corners. The source is the extracted core, shaper and buffer with the bias and filter blocks from their schematics, except where it says model. The figures come from the sign-off of signoff/telcharge.toml in `bash .ci/run` on a clean clone of commit 3f5d863 of 2026-12-24, the model's fitted figures from the model bench's log in the same run. The start-up row with a 1 us ramp misses at three corners and stands on the pending list (section 5.4).

| figure | limit | tt | ss_cold | ss_hot | ff_hot | unit |
|---|---|---|---|---|---|---|
| ENC | at most 150 | 81.3 | 77.8 | 86.3 | 86.5 | e- rms |
| ENC, model | | 81.4 | 78.2 | 86.2 | 87.5 | e- rms |
| model error against .noise | at most 10 | 4.6 | 5.9 | 6.9 | 3.6 | % |
| charge gain | 80 to 120 | 97.0 | 88.2 | 87.0 | 107.3 | mV/fC |
| charge gain at 1 nA | 80 to 120 | 99.3 | 90.5 | 88.2 | 109.7 | mV/fC |
| peaking time | 1.5 to 2.5 | 1.93 | 2.30 | 2.32 | 1.60 | us |
| INL, 0 to 40000 e-, 50 pA, nine charges in rising order, 20 us apart | at most 1 | 0.07 | 0.14 | 0.02 | 0.01 | % of full scale |
| INL, 0 to 40000 e-, 1 nA, the same train | at most 1 | 0.25 | 0.22 | 0.08 | 0.20 | % of full scale |
| undershoot after 40000 e-, 50 pA to 1 nA | at most 2 | 0.002 | 0.006 | 0.005 | 0.005 | % of peak |
| undershoot, 20 mismatch samples, 200 pA and 1 nA | at most 2 | 0.27 | | | | % of peak |
| power | at most 3 | 1.90 | | | | mW |
| four events at 1 nA within 2 % of the line through 20000 e- | 4 | 4 | 4 | 4 | 4 | events |
| peaking time, 1 us code | 0.75 to 1.25 | 1.11 | | | | us |
| peaking time, 6 us code | 4.5 to 7.5 | 6.02 | | | | us |
| CSA phase margin | at least 60 | 86.8 | 86.4 | 86.5 | 87.5 | deg |
| CSA phase margin, unbonded pixel | at least 60 | 72.5 | 70.7 | 71.2 | 75.6 | deg |
| pole-zero amplifier phase margin | at least 60 | 88.0 | 87.6 | 87.7 | 88.4 | deg |
| Sallen-Key op-amp phase margin, worse of two | at least 60 | 87.4 | 88.7 | 88.0 | 85.5 | deg |
| bias start-up with sixteen pixels, 1 us ramp (pending) | at most 100 | 112.7 | 136.0 | 134.9 | 94.6 | us |
| bias start-up with sixteen pixels, 1 ms ramp | at most 100 | 40.1 | 47.6 | 44.2 | 32.5 | us |
| bias start-up with sixteen pixels, 10 ms and 100 ms ramps | at most 100 | 0 | 0 | 0 | 0 | us |
| power-up from 0 V, output settling, 1 us ramp | at most 1000 | 117 | 149 | 148 | 80 | us |
| gain 2 ms after power-up, 1 us and 10 ms ramps | 80 to 120 | 96.8, 97.0 | 88.4, 88.5 | 88.0, 88.0 | 106.8, 107.0 | mV/fC |
| idle output against supply | at most 2 | 0.69 | | | | e- per mV |
| input's own capacitance, model | | 0.76 | 0.74 | 0.74 | 0.81 | pF |
| white series noise, model | | 3.53 | 3.56 | 3.98 | 3.55 | nV/rtHz |
| parallel noise, model | | 2.00 | 1.99 | 2.00 | 2.00 | x 2qI |
| optimum peaking at 50 pA, model | | 4.0 | 3.9 | 4.4 | 4.1 | us |

The INL rows come from the linearity bench, which injects 2000 to 40000 e- as nine charges in rising order, 20 us apart, and fits a line through zero. At 50 pA an event arriving within a few tens of microseconds of another reads slightly more gain, so this rising train understates the INL of single events.

Power-up settling with a 10 ms ramp is 0 at every corner, because the output has settled by the end of the ramp. The ENC stretch row (at most 100 e- at tt) and the undershoot stretch row (at most 0.5 % at 1 nA) are met.

## 5. Operation

### 5.1 Charge-sensitive amplifier

A PMOS differential folded cascode amplifies the input against vref. The input pair carries 125 uA per device at a gm/Id of 18, and its gate capacitance of 1.05 pF sits near a third of the detector's. Cf is 49.6 fF of MIM, so the CSA step is 20 mV/fC. A PMOS follower inside the loop drives the 10 pF of the pole-zero capacitor, which keeps the CSA's 10-90 % rise at 115 ns at typical. The reset transistor Mf (2 um by 10 um, bulk at its source) runs in weak inversion and carries the detector current, so the CSA output sits 0.15 to 0.27 V above vref from 50 pA to 1 nA.

The folding sinks, the tail and the follower source are biased from low-density references of their own (sink unit 4 um by 12 um, tail unit 4 um by 3 um), so their gm per current is low and their noise small. A replica on 110 kohm sets the NMOS cascode gate so that the sinks keep 0.55 V across them, and the cascodes (96 um by 2 um) stay out of triode when the CSA output sits at vref with no leakage. These gate lines come from a filter block (spice/filter.spice) that low-passes each by 4 Mohm and 20 to 160 pF of short-finger MOS capacitor (160 pF on the tail line for supply rejection, section 5.6), because their current noise otherwise reaches the floating input through the input device's gate capacitance. One filter block serves a whole array.

### 5.2 Pole-zero stage

200 separate copies of Mf carry 200 times the CSA's reset current into the virtual ground of an amplifier, and Cpz (200 MIM units identical to Cf) carries the fast part of the step. Both parts add to exactly 200 times the input charge, whatever the leakage and however nonlinear the reset is, so the stage output is a pure exponential of tau0 = Rs Cs = 1.5 us. Cs is 0.98 pF, giving a gain of 10.1. Rs (1.52 Mohm) and Rb (2.17 Mohm) are rppd in eight segments each, and Rb lifts the baseline to 1.7 vref. The amplifier is a PMOS-input two-stage Miller amplifier of 60 uA, compensated for unity feedback because Cpz decouples at high frequency.

### 5.3 Shaper and output

Two unity-gain Sallen-Key sections, Q 0.52 first and Q 0.81 second, give a Bessel-like fourth-order response with no undershoot. Each uses a two-stage NMOS-input op-amp of 45 uA, and the peaking time is set by shorting rppd segments in the resistor chains (section 6). The output is an NMOS source follower of 40 uA with a gain of 0.83.

The op-amp's output device is a PMOS common source, so its gate must follow vdd for the output to stay still. Its compensation capacitor (1.4 pF) therefore returns to a low-impedance node of the first stage and not to that gate. Each input device is split along its length into a lower half of 10 um by 1 um and an upper half of 40 um by 0.5 um, and Cc goes from the output to the joint of the halves on the x side. A 10 uA sink on each joint makes the upper halves carry 15 uA, which keeps that joint's impedance low enough for a gain margin of 16 dB in place. The sinks raise the channel's power at tt from 1.65 to 1.79 mW (scratch run on branch psrr and the CI run of 4711c61). The input range of the follower, with its error within 2 mV of its value at 2.0 V, is 1.05 to 2.97 V at ss_cold and 0.93 to 3.57 V at ff_hot.

### 5.4 Bias

A constant-gm reference with start-up sets a 5 uA unit current and the cascode gates. vref comes from eight unit currents through matched rppd and an NMOS VGS multiplier, so it does not follow the supply, and sits at 1.42 to 1.54 V over the corners. It is filtered by a MOS pseudo-resistor of about 1.2 Gohm at tt (0.7 to 1.5 Gohm over the corners) and 62 pF. The pole-zero amplifiers take their reference from a line of their own, vrefpz, with a pseudo-resistor of about 5.5 Gohm and 6.9 pF. A bypass held by the start-up circuit shorts both filters through rppd (170 kohm on vref) until vdd clears the Mf replica by about 0.8 V, and a timer keeps it closed for 1 to 2 ms after that, so slow supply ramps cannot release vref early. vgf comes from ten replicas of Mf through a five-transistor buffer, and each pixel's reset and pole-zero gates reach it through an isolation PMOS of their own. The buffer's tail carries eight units (20 uA), because a hit pixel's gates, and at power-up every pixel's CSA output swinging the rail, push charge onto vgf.

Each bias line is decoupled to the rail that its devices sit on, so a ripple on the supply leaves their gate-source voltages alone. The table gives the capacitor on each line in the bias cell and the filter block.

| line | devices | capacitor | to |
|---|---|---|---|
| vbn | NMOS sinks of the shaper and buffer | 20 pF NMOS | vss |
| vbp | PMOS sources of the pole-zero amplifier | 20 pF PMOS | vdd |
| vcp | PMOS cascodes | 20 pF PMOS | vdd |
| vcn | NMOS cascodes | 1 pF MIM | vss |
| vbpf | CSA tail and follower source, through 4 Mohm over an n-well on vdd | 160 pF PMOS | vdd |
| vcnf | CSA cascodes, through 4 Mohm | 80 pF NMOS | vss |
| vsnf | CSA sinks, through 4 Mohm | 20 pF NMOS | vss |
| vref | CSA input pair | 62 pF MIM | vss |
| vrefpz | pole-zero amplifier inputs | 6.9 pF MIM, and 5 pF behind 1 Mohm in each pixel | vss |
| vgf | reset and pole-zero gates, through 41 kohm in each pixel | 21 pF MIM and 120 pF NMOS | vss |

The CSA output moves about 9 V/V with the input tail's gate-source voltage, so vbpf must follow vdd closely. Its filter's resistors lie over an n-well tied to vdd, and at power-up a PMOS switch ties vbpf to its reference until the bias cell runs, because otherwise the ramp leaves vbpf at vdd and the CSA tails off for several filter time constants. NMOS switches tie vsnf and vcnf to their references over the same time. Sixteen pixels' sink gates add about 80 pF (by gate area) to vsnf, and without its switch the sixteen-pixel power-up left every CSA off for more than 2 ms (`make array-powerup` at tt on commit f0f6979 of 2026-12-24).

The isolation PMOS measures 41.2, 54.1, 42.5 and 33.2 kohm at tt, ss_cold, ss_hot and ff_hot at the vgf level (`make isolation`, commit 68c084a of 2026-12-23).

The table gives the start-up and power-up figures at tt and the worst corner. Start-up is the bias cell's currents, vref and vgf within 2 % of their operating point after the ramp, with sixteen pixels in step on the lines. Power-up is the whole channel from a 0 V supply with no nodeset, the output within 1 % of full scale of its operating point. Section 4 gives the gain of a 20000 e- event 2 ms after the ramp.

| ramp | start-up, tt | start-up, worst | power-up settling, tt | power-up settling, worst |
|---|---|---|---|---|
| 1 us | 112.7 us | 136.0 us (ss_cold), missed | 117 us | 149 us (ss_cold) |
| 1 ms | 40.1 us | 47.6 us (ss_cold) | | |
| 10 ms | 0 | 0 | 0 | 0 |
| 100 ms | 0 | 0 | | |

With sixteen pixels in step the 1 us ramp misses 100 us at tt, ss_cold and ss_hot. Every pixel's CSA comes on about 90 us after the ramp, when its output swings the rail and kicks vgf and vref through the pixels' gates (failure notes 55 to 57), and the row stands on the pending list. The figure shows the bias cell's unit currents, vref and vgf at tt for the 1 us and 1 ms ramps with one channel's loads, on the design before the array's start-up repairs (`make curves`, doc/curves.md, commit d6dc652). The currents are cut at twice their operating point.

![bias start-up at tt](startup_tt.png)

### 5.5 Baseline

The idle output moves with the supply and the leakage as the table gives, from the baseline bench at tt (dc points of the idle channel from 3.0 to 3.6 V and from 50 pA to 1 nA). Every bench subtracts a pre-pulse baseline, but a peak detector downstream reads absolute levels.

| sensitivity | value |
|---|---|
| output against supply | 10.7 mV/V |
| the same in input charge | 0.69 e- per mV of supply |
| output against leakage | -0.25 mV/pA (16.1 e- per pA) |

The reset transistor carries the signal's charge as well as the leakage, so the baseline follows the average input current, signal included, by the same -0.25 mV/pA. A stream of 20000 e- events at a rate r adds 20000 q r to the input current, so it moves the baseline by one ENC (80.9 e- at tt) at 5.0 pA, which is about 1.6 thousand events per second per pixel. At 10 thousand events per second (32 pA) the baseline sits about 500 e- low. A peak detector that reads absolute levels must subtract a baseline taken at the pixel's own count rate, or the rate must stay below that figure.

### 5.6 Array

An imaging chip puts sixteen pixels on one bias cell and one filter block, so the shared lines must carry no pixel's signal and no supply ripple. Each pixel's pole-zero amplifier reaches vrefpz through 1 Mohm of rppd and 5 pF of MIM of its own, because an overloaded amplifier kicks its reference and every other pixel's pole-zero stage multiplies that kick by about 11. Its output source reaches vbp through another 1 Mohm and 5 pF of its own, to vdd, because its drain swings the whole supply in an overload and sixteen pixels' gate-drain charge on the shared vbp held the array in a 20 us relaxation oscillation after power-up (failure note 47). Each pixel's reset and pole-zero gates reach vgf through the isolation PMOS, and the line carries 21 pF of MIM and about 120 pF of NMOS gate, because the gates of a hit pixel follow its CSA output and at 1 nA each idle pixel's reset follows the line about twenty times more than at 50 pA (failure note 53). The table gives the array rows of the sign-off at each corner, with the case that each bench runs: two or four pixels on one bias cell and filter block, or sixteen pixels in step (one pixel whose current into every shared line is counted sixteen times), in the 2 us code unless stated.

| figure | limit | tt | ss_cold | ss_hot | ff_hot | unit |
|---|---|---|---|---|---|---|
| idle pixel of two, 40000 e- into the other, 50 pA | at most 0.5 | 0.071 | 0.061 | 0.059 | 0.083 | % of the hit pulse |
| the same at 1 nA | at most 0.5 | 0.077 | 0.080 | 0.070 | 0.086 | % of the hit pulse |
| idle pixel of two, 150000 e- into the other, 50 pA | at most 400 | 81 | 73 | 77 | 97 | e- |
| the same at 1 nA | at most 400 | 69 | 114 | 81 | 81 | e- |
| idle pixel of four, three hit by 40000 e- at once, 50 pA | at most 0.5 | 0.219 | 0.187 | 0.177 | 0.245 | % of one hit pulse |
| the same at 1 nA | at most 0.5 | 0.228 | 0.214 | 0.204 | 0.255 | % of one hit pulse |
| vref drop with sixteen pixels, 50 pA and 1 nA | at most 1 | 0.00007 | 0.00009 | 0.00004 | 0.00004 | mV |
| vrefpz drop with sixteen pixels, 50 pA and 1 nA | at most 1 | 0.051 | 0.053 | 0.027 | 0.033 | mV |
| idle output shift from both drops | at most 2 | 0.072 | 0.075 | 0.038 | 0.047 | mV |
| vgf buffer phase margin, sixteen pixels in step | at least 60 | 83.4 | 84.0 | 83.6 | 83.0 | deg |
| sixteen pixels' power-up from 0 V, output settling, 1 us ramp | at most 1000 | 322 | 289 | 225 | 452 | us |
| sixteen pixels' gain 2 ms after power-up | 80 to 120 | 96.4 | 88.0 | 87.4 | 106.3 | mV/fC |
| sixteen pixels in step, output against ripple on vdd, 1 kHz to 1 MHz | at most 0.1 | 0.080 | 0.084 | 0.084 | 0.098 | V/V |
| the same in the 1 us code (pending) | at most 0.1 | 0.166 | | | | V/V |
| the same in the 6 us code | at most 0.1 | 0.045 | | | | V/V |

The drops come from the current that one pixel draws from each line through zero-volt sources (less than 1e-17 A at every corner), sixteen times over, through each pseudo-resistor's current-voltage curve measured on the bias cell, because an operating point resolves a gigaohm node only to its current tolerance times a gigaohm. The vgf buffer and powerup16 benches hold one pixel whose current into every shared line is counted sixteen times, which is the load of sixteen identical pixels moving together. The sixteen-pixel transient at tt (`make array-transient`, doc/array_transient.md, commit 11592ba) puts 40000 e- into one pixel and moves the worst of the other fifteen by 0.071 % (28.8 e-). The sixteen-pixel power-up record at tt (`make array-powerup`, doc/array_powerup.md, commit 11592ba), with all sixteen pixels drawn out, settles every output 400 us after the ramp. Both records ran the core, shaper and buffer extracted and the bias and filter from their schematics. The first such power-up (commit f0f6979) showed every CSA off for more than 2 ms while the sink gate line charged, which the filter's power-up switches now prevent.

The ripple bench runs sixteen pixels in step on one bias cell and filter block, since a ripple on vdd moves every pixel alike. The table above gives its figures, and the 1 us code misses the row. Two changes brought the lone channel down from 0.175 V/V at tt: the shaper op-amps' indirect compensation (section 5.3, failure note 45) and 160 pF on the CSA tail-gate line with 80 pF on its cascode-gate line (failure note 48). The pole-zero stage adds little of its own (at most 0.009 V/V at its output). It multiplies the CSA output's share by seven to eleven between 100 kHz and 1 MHz, and the CSA output follows vdd by 0.028 V/V at 1 MHz even with every shared line ideal, which leaves the 1 us code at 0.124 V/V (failure notes 50 and 51). The figure shows the output's response in the three codes with sixteen pixels at tt (`make ripple-plot`, commit 3f5d863).

![supply rejection at tt](ripple_tt.png)

## 6. Peaking-time codes

The peaking time is selected by shorting segments of the Sallen-Key resistor chains: Ra is always in, Rb is shorted for tp0 = 1, Rc and Rd are shorted for tp1 = 0, and Rd, in the first chain only, is shorted for tp0 = 1. The pole-zero time constant is not switched, so the gain changes with the code. The table gives the modes bench at tt with 20000 e- at 50 pA, from the sign-off run of section 4.

| tp1 tp0 | code | peaking time | gain |
|---|---|---|---|
| 0 1 | 1 us | 1.11 us | 125.0 mV/fC |
| 0 0 | 2 us | 1.93 us | 97.0 mV/fC |
| 1 1 | fourth code | 4.81 us | 47.2 mV/fC |
| 1 0 | 6 us | 6.02 us | 37.9 mV/fC |

A full-scale pulse (40000 e-) in the 1 us code reads 0.75 % above the gain of 20000 e-, both at 1 nA (modes bench in the same run). The figure shows the output in each code (`make curves`, doc/curves.md, commit d6dc652).

![pulse in each code at tt](codes_tt.png)

## 7. Noise

### 7.1 Noise shares

The noise bench prints each device group's share of the ENC from the .noise summary, integrated from 1 Hz to 100 MHz. The table gives them at tt, 3 pF, 2 us and 50 pA, and the shares add up in quadrature to the total.

| group | share |
|---|---|
| CSA input pair | 64.9 e- |
| Mf and detector shot noise | 22.7 e- |
| other CSA devices and the filter block | 39.6 e- |
| pole-zero stage | 11.3 e- |
| shaper and buffer | 9.7 e- |
| bias | 5.0 e- |
| total | 80.9 e- |

The extracted input pair reads 65 e- against 75 e- on the schematic, because the pair is drawn as 50 single-finger devices whose bulk, well and gate resistances add far less noise in the kit's model than those of one 50-finger device.

### 7.2 ENC model

The model (telcharge/model.py) is ENC^2 = Ctot^2 (ad Fv/tau + af Ff) + ail il Fi tau. Fv, Ff and Fi are the series, 1/f and parallel shape factors of each code, computed from the channel's own simulated response from input current to output at 3 pF and 1 pA, and tau is that response's peaking time. One set of ad, af and ail is fitted per corner over all four codes at 1.5 and 10 pF and at 1 pA and 1 nA. Ctot is the detector plus the input's own capacitance, which is read from the input pair's share of the output noise at 0, 1.5 and 10 pF. The model bench runs at every corner in sign-off and compares the model with transistor .noise at points the fit never saw (3 pF at 1 pA and 50 pA in every code, and 3 pF in the 1, 2 and 5 us codes at the leakage where the model puts the optimum at the 2 us code). The transistors gave the 2 us code the lowest ENC at that leakage at every corner.

The fitted coefficients at tt read as 3.53 nV/rtHz of white series noise, 1.0 uV/rtHz of 1/f series noise at 1 Hz and a parallel noise of 2.00 times 2qI, which is the detector's and Mf's shot noise. The model leaves out the noise of the pole-zero stage, the shaper and the buffer, which does not grow with the detector capacitance, so it reads low with no detector (10 % in the 2 us code at 50 pA, more in the long codes at low leakage).

The figures below come from `make model-record` (doc/model.md, commit 03a8a98), which runs the model bench at tt with more transistor points. ENC rises with detector capacitance as follows, in the 2 us code at 50 pA.

![ENC against detector capacitance at tt](enc_capacitance.png)

The optimum peaking time at 3 pF falls from 30 us at 1 pA to 2.8 us at 100 pA and 0.78 us at 1 nA. The transistors give the lowest ENC in the 6 us code at 1 pA, the fourth code at 10 and 50 pA, the 2 us code at 100 pA and the 1 us code at 1 and 3 nA.

![ENC against leakage in each code and the optimum peaking time at tt](optimum_peaking.png)

## 8. Linearity

The linearity record (`make linearity-record`, doc/linearity.md, commit d6dc652) injects 40 charges from 1000 to 40000 e- in rising order, 20 us apart, at tt in the 2 us code on the extracted core. The fitted gain is 98.89 mV/fC with an INL of 0.10 % at 50 pA, and 100.5 mV/fC with 0.15 % at 1 nA. The nine-charge linearity bench of sign-off gave 0.08 % and 0.13 % at the same corner in `signoff run signoff/telcharge.toml` on commit cc839b9 of 2026-12-23. The record's train rises too, so the caution of section 4 on the 50 pA figure holds for it as well; the record was not run with single events.

![INL at tt](inl_tt.png)

## 9. Planted faults

Sign-off plants two circuit faults in a copy of the project and requires the named row to fail. The Sallen-Key op-amp's compensation capacitor returned to the input pair's tail instead of the joint of the x-side halves fails the Sallen-Key phase margin (25.5 to 29.9 deg over the corners on commit b7e9ab9). The Mf replicas' lift resistor drawn 8 um long instead of 80 um puts Mf near zero drain-source voltage, where its noise no longer follows the leakage, and fails the model's agreement row (37.8 to 42.9 % over the corners, against at most 10 %). signoff/core.toml plants pole-zero drain vias that stop one unit short in every row, which fails LVS.

## 10. Area and layout

The bias and filter blocks serve a whole array of sixteen pixels, so a pixel holds the core, the shaper and the buffer. All three are drawn and signed off alone, each with its area as a goal. The drawn areas and the shaper and buffer rows come from `bash .ci/run` on commit 4711c61 of 2026-12-24. The bias and filter areas are estimates from `python3 tools/block_area.py` (run on commit 4711c61), which scales each block's device area by the ratio of drawn to device area that the core shows.

| block | area | goal | source |
|---|---|---|---|
| core (CSA and pole-zero stage) | 51,033 um2 | 33,000 um2, missed | drawn, signoff/core.toml |
| shaper (two Sallen-Key sections with op-amps) | 21,218 um2 | 25,000 um2, met | drawn, signoff/shaper.toml |
| buffer | 498 um2 | 1,500 um2, met | drawn, signoff/buffer.toml |
| per pixel | 72,749 um2 | 62,500 um2 for a 250 um pitch | the three cells |
| bias, one per array | 264,000 um2 (16,500 um2 a pixel of sixteen) | | estimated |
| filter, one per array | 235,000 um2 (14,700 um2 a pixel of sixteen) | | estimated |

The shaper places each section's resistor chains with their switches and decode beside them and the op-amp in a second column, with the sections' MIM capacitors over the lines and devices. Its row holds each section's low-frequency gain (0.98 to 1.02) and -3 dB frequency (190 to 355 kHz for the first, 360 to 665 kHz for the second) on the extracted cell. The buffer's row holds its gain into 5 pF (0.80 to 0.90). The shaper's planted slip, a missing via in one resistor chain, is caught by LVS.

![shaper layout](shaper_layout.png) ![buffer layout](buffer_layout.png)

The CSA and pole-zero core (cell core) is drawn from the kit's PCells (pmosHV, nmosHV, rppd and cmim) by a KLayout script with straight wires from Metal1 to TopMetal2, and is checked alone by `signoff run signoff/core.toml`: KLayout DRC, LVS against spice/core.spice, capacitance extraction and one row on the extracted core at the four corners.

The 200 pole-zero transistors and Mf form an array of 11 by 19 slots with Mf in the middle. Mf has a well of its own, because its body is csafb while the units' body is csa, so the eight slots around it stay empty. The 201 MIM units of Cf and Cpz (5.7 um square each) lie above the transistors in a 17 by 13 array with Cf in the middle, so both arrays share one centroid. The eight slots around Cf and three at each corner are left out, which keeps the Cpz bottom plates (vg) away from Cf's bottom plate (in): beside Cf they took 6 % off the CSA step at tt. The input pair is drawn as ten pieces per device in ABBA order between two dummies, on one well with taps above and below, because its 20 um fingers are longer than the latch-up distance. Rs and Rb are 72 straight rppd pieces in series (32 of 92.075 um and 40 of 105.24 um) on a 1 um pitch, with Cs and the pole-zero amplifier's Cc above them. The tail and the sinks are drawn as equal pieces in parallel, and the CSA's cascodes and follower sit below the pole-zero amplifier. Every device's Metal2 rails land on Metal3 lines beside its block, and Metal4 lines along the bottom join the lines of one net.

The table gives the figures of the core configuration's run on commit cae0a67. The CSA step is the step at the CSA output over the injected charge, with 3 pF, 50 pA and the bias and filter cells, and its row asks for 16 to 24 mV/fC.

| figure | value |
|---|---|
| area | 51,033 um2 (220.6 by 231.4 um) |
| wiring capacitance | 4,883 fF |
| CSA step at tt, ss_cold, ss_hot and ff_hot | 19.42, 17.64, 17.60 and 21.63 mV/fC |

The schematic core gives 20.9 mV/fC at tt, and the input's wiring (126 fF, of it 1.5 fF to csa and 4.9 fF to vg) accounts for the difference. The area is 1.8 times the plan's 170 um square, and this stands on the pending list. The sinks of the noise repair (two devices of 112 um by 12 um) fill seven rows of the stack, the resistors 72 by 110 um and the Metal3 lines about 50 um of the width.

![core layout](core_layout.png)

## 11. Departures from the published architecture

The published channel (IDeF-X V1.0, section II and Fig. 1) is in a 0.35 um CMOS process. The differences block by block follow.

| block | IDeF-X V1.0 | telcharge | reason |
|---|---|---|---|
| process | 0.35 um CMOS, 3.3 V | SG13G2 sg13_hv devices, 3.0 to 3.6 V | the pixel chip's process |
| CSA | folded cascode, PMOS input | PMOS differential folded cascode with a follower output, low-density sink and tail references and filtered bias gates | vref defines the input level, the follower drives 10 pF of Cpz with a fast rise, and the references and filters keep bias noise out of the floating input |
| reset | subthreshold PMOS | the same, bulk at its source | no body effect and no supply coupling into the input through the well |
| pole-zero | compensated stage after De Geronimo and O'Connor | 200 separate reset copies, Cpz of 200 MIM units identical to Cf | separate copies keep their own mismatch, and identical units hold the capacitor ratio at every corner |
| shaper | two Sallen-Key sections, eight peaking times | two Sallen-Key sections, four codes (1, 2, 4.8 and 6 us), a fourth segment in the first chain for the 6 us code | the specification asks for 1, 2 and 6 us, and tau0 is not switched, so the 6 us code needs a segment of its own |
| output | buffer | NMOS source follower into 5 pF | drives the ADC input of the pixel chip |
| bias | per channel | bias and filter blocks shared by an array, vref independent of the supply | area per pixel, and a baseline that does not follow the supply |
| power | 2.26 mW per channel | 1.79 mW | the pixel chip's budget |
| noise model | not published | ENC model fitted per corner to transistor .noise over every code (section 7.2) | the datasheet curves against capacitance and leakage come from it |
