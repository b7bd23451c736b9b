# Design failures

Each entry gives what failed, its cause and the fix.

## 1. Transient operating point with the 200 pole-zero capacitors
The channel's transient never started when Cpz was 200 separate kit MIM cells. Each kit MIM carries a 55 mohm series resistor, and 200 of them on the CSA output defeat ngspice's source stepping and slow every time step. Cpz was then one MIM sized to 200 times Cf. It is now 200 units of Cf's size: the schematic writes them as one kit MIM instance with m = 200, which keeps the transient fast (entry 10), and the drawn core holds 200 separate units in common centroid around Cf, which the extracted core simulates. The 200 reset copies are separate instances for their mismatch.

## 2. Detector leakage with no dc path
The dc solution of the channel ran its input to -6 V while the supply stepped up, because the dark current was an ideal source. The leakage model now falls to zero with the detector's bias, as a reverse-biased junction does, and is unchanged above 0.2 V.

## 3. Operating point of the whole channel
Neither the dc nor the transient operating point of the whole channel converged from scratch, with ideal or real bias. Each block alone converges, so tools/nodeset.py solves the blocks in signal order and writes their merged solution as a nodeset. Two mismatch samples still failed with 100 Newton iterations and reltol 1e-4. itl1 = 500 and reltol = 2e-4 fixed both.

A nodeset taken at 3.3 V alone later left the stability bench at ss_hot (3.0 V) without an operating point. ngspice then ran its transient fallback and took an unsettled state as the operating point, which gave a loop gain of 1e-8 and no error. The nodeset is now a straight line in vdd through block solutions at 3.0 and 3.6 V, and the measurement module refuses any run whose log shows the transient fallback. ngspice stops on a nodeset expression for a node that the deck lacks, so the stability bench has its own nodeset file.

## 4. ENC of 248 e- at tt
The first complete channel gave 248 e- at tt. The CSA's tail current noise, mostly vbp noise times the tail's 1.4 mS, reaches the input through the input device's gate-source capacitance, because the input node floats while vref is held. The sink gate node carried the same kind of noise, multiplied by 28. Both gates now sit behind a 4 Mohm rppd and a MOS capacitor of 6400 um2, and ENC fell to 143 e- at tt. A large capacitor placed on each bias line in turn then showed vcn and vbp still adding noise. The NMOS cascode gates got the same filter, and the follower source and the sinks' bias branch moved to the filtered vbp, which gave 116 e- at tt.

## 5. Stability bench losing its operating point
Changing the Tian probes' ac magnitude with `alter` made some of the following ac operating points fail. The probes now take their magnitudes from parameters changed with `alterparam` and `reset`, and every run converges.

## 6. Peaking time 8 % long
The 2 us setting peaked at 2.16 us at tt, because the CSA rise (about 200 ns) and the op-amp delay add to the shaper's own peaking time. All Sallen-Key resistors were shortened by 6 %, keeping their ratios, which gave 2.03 us. The corners then spanned 1.71 to 2.51 us, so they were shortened by a further 4 % (10 % in all), which centres tt at 1.93 us between 1.59 (ff_hot) and 2.34 us (ss_hot). The shorter peaking raised the gain at ff_hot to 122 mV/fC, so Cs went up and Rs and Rb down by 6 %, which keeps tau0 and the baseline and gives 115 mV/fC.

## 7. Full-scale event at 1 nA and ss_cold
At ss_cold the 40000 e- event at 1 nA reads 2.13 % of full scale above the line through the 20000 e- event, against a limit of 2 %. Probing each stage showed the pole-zero output within 0.34 % and the first Sallen-Key section 3.1 % high, at 1 nA only. Raising the pole-zero baseline from 1.6 to 1.7 vref (Rb = Rs / 0.7) lifted the shaper levels by 0.15 V and gave 2.0006 %, and was kept. Doubling the Sallen-Key op-amp's output stage gave 1.98 % and was reverted, because slewing is not the cause. The row stays on the pending list until the cause in the first section is found.

## 8. Support devices of the CSA at 81 e-
The noise summary of the first channel put 81 e- on the CSA's support devices. The two 80 um long MOS filter capacitors added their channel resistance to the filtered gates in the shaper's band, and the folding sinks sat at the edge of triode (0.31 V), so the NMOS cascodes added their own noise. The filters moved into a filter block shared by an array, with short-finger capacitors (4 um channels), which gave 107 e-. The sinks, the tail and the follower source then got low-density references of their own (sink unit 4 um by 12 um, tail unit 4 um by 3 um), the NMOS cascode gate a replica on 110 kohm that holds the sinks at 0.55 V, and the cascodes 96 um by 2 um. That gave 91.3 e- at tt on the schematic.

## 9. CSA open-loop gain lost at 3.0 V and zero leakage
The first sink headroom of 0.75 V left the NMOS cascodes in triode whenever the CSA output sat low. The CSA step fell 8 % short of 1/Cf at tt, and the unbonded pixel at ss_hot had a loop gain of 0.9 in band. The sink drain was lowered to 0.55 V and the cascodes widened to a gain-to-current ratio near weak inversion, which restored the step and gave 76 deg at ss_hot with no detector. The same repair took the 40000 e- event at 1 nA and ss_cold from 2.0006 % to 0.68 % of full scale, because the CSA's gain no longer moved with its output level.

## 10. 1 nA transients ten times slower with Cpz in units
With Cpz as 200 kit MIM units, each with its 55 mohm series resistor, every transient at 1 nA took 4 to 5 minutes at tt against 35 s at 200 pA, and netlisting the units as one instance with m = 200 did not help. One plate of the same area ran in 15 s. The dense time points carried sub-microvolt chatter, not a signal. abstol = 1e-11 in the simulator options brings the run to about 1 minute with the gain unchanged to five digits. The extracted core keeps its 200 units.

## 11. Nodeset names inside the drawn core
ngspice stops on a nodeset for a node that the deck lacks, and the extracted core names its nets xcsa_f1 where the schematic has xcsa.f1. Leaving the core's inner nets out of the nodeset made each stability run take 9 minutes. The build now extracts the core (`signoff extract`) and tools/nodeset.py writes the core's inner nets under their extracted names, for those present in that netlist.

## 12. vref's operating point 41 mV below its power-up level
On the extracted core the power-up bench never settled: 2 ms after the ramp the output sat 58 mV above its operating point at every corner. The operating point put vref 41 mV below vraw, because about 0.5 pA drawn by vref's loads crossed the 100 GOhm pseudo-resistor, while after power-up the bypass had left vref at vraw and the filter would take seconds to droop. The pseudo-resistors were shortened 25 times (about 5 GOhm at tt), which leaves 2.6 mV and adds 0.8 e- in quadrature to the bias share, and the power-up output now settles in 418 us at tt.

## 13. 100 ms start-up ramp stalled at ss_cold
With the channel's abstol of 10 pA the bias cell's 100 ms ramp at ss_cold stopped on "timestep too small" at node core. The startup deck sets ngspice's default abstol for itself, since it holds none of the MIM units that the larger value is for.

## 14. Core layout: extraction hang and DRC
Magic hung for 12 minutes in the core's extraction, because a pzfb via stack overlapped the next resistor jumper and gave an infinite coupling capacitance. A smaller stack below the resistor head fixed it. The first DRC runs found pSD, EXTBlock and SalBlock gaps between neighbouring PCells (merged implant boxes over each row), NW.e1 at the taps (0.62 um of well around each tap), TGO.e between the pair and the tail (a larger gap) and LU.a on the pair's 20 um fingers (a second tap row above the pair).

## 15. Core layout: Cpz plates beside Cf
The extracted core's CSA step was 6 % short of the schematic's. Deleting extracted capacitors one group at a time traced it to Cpz bottom plates (vg) beside Cf's bottom plate (in). The eight slots around Cf were left empty, which took the step at tt from 19.08 to 19.34 mV/fC. The rest of the difference to the schematic's 20.9 mV/fC is the input's wiring (126 fF).

## 16. Core step bench without an operating point
On the extracted core the core step bench found no operating point at ff_hot, and later at tt once the vref filter changed. The bench ties floating nets through 1e14 ohm, and its nodeset now also holds the extracted core's inner nets under their extracted names.

## 17. Power-up limit cycle and early vref capture
With the vref bypass held closed after power-up, the pole-zero loop, vgf and the bias lines fell into a 200 kHz limit cycle from rail to rail. 500 kohm between the bypass and vref removed it. The filtered bias lines then took about 0.4 ms to settle and pulled the vref source by up to 7 %, so a release 50 us after the ramp froze vref 2 to 4 % off. A timer now keeps the bypass closed for 1 to 2 ms. The bypass switch moved to the vraw side, where it has the gate drive to charge vref at ss_cold.

## 18. ngspice stalls in the new bias cell
The hold switch stalled ngspice as hold fell while it sat above its current source, and was swapped below it. A stack of four long PMOS in the timer stalled at ss_cold and became one 0.5 um by 400 um device. The cascode loop of the constant-gm core stalled on a 10 ms ramp until vcn got 1 pF. The power-up deck limits its step to 200 ns with reltol 1e-4. Under uic ngspice starts from the nodesets, so the power-up transient starts from its own operating point at zero supply and the measurement refuses a start above 0.2 V.

## 19. 6 us code at 5.3 us
The 6 us code peaked at 5.31 us at tt. With three switched segments (Ra, Rb, Rc) the 6 us code is the sum of the 2 us and fourth codes' segments, so it cannot move alone, and because tau0 is not switched the peaking grows more slowly than R at long codes. A fourth segment, Rd, now lies inside the span of the Rc short and has its own short on tp0 = 1, so it is in circuit in the 6 us code only and needs no new decode. Rd placed in both chains (2 x 120 um, with a switch the size of the others) gave 6.33 us, but moved the 1 us and fourth codes by 1.9 % and the 2 us code by 0.7 %, because the switch's gate and the shorted segments add capacitance to mid. A switch of a fifth of that size with 2 x 90 um per chain gave 6.06 us and still moved the other codes by 0.35 to 0.85 %. Rd was moved to the first chain alone (3 x 120 um next to in), where the added capacitance sits on a driven node. That gives 6.01 us at tt (4.94 us at ff_hot, 7.29 us at ss_hot) and leaves the other three codes within 0.1 %.

## 20. Input capacitance read from vref
The first model bench took the input's own capacitance from the CSA's gain from vref to its output, which gave 0.15 pF at tt. A signal on vref moves both gates of the input pair together, so the pair's gate capacitance carries no current and drops out, while the pair's own noise sees half of it in series through the tail. The model now takes the input capacitance from the input pair's share of the output noise at 0, 1.5 and 10 pF, which grows as Cdet plus 0.70 pF.

## 21. Model bench killed for memory
The first model bench ran 40 .noise points in one ngspice process, and ngspice kept every point's noise plot with one spectrum per noise source of the extracted core. It reached 11 GB and was killed by the kernel. Each point now ends with `destroy all` after its results are written.

## 22. Slow operating points away from 50 pA
At ss_cold every operating point at 1 pA or 1 nA took about 20 s of gmin stepping, so the model bench ran 25 minutes there against 3.5 minutes at tt. The nodeset was solved at 50 pA, and the reset transistor moves the CSA output and every level after it by about 40 mV per e-fold of leakage. tools/nodeset.py now also solves the blocks at 1 nA and writes each node as a line in vdd and ln(il), and the operating points converge in about 1.4 s at every leakage. The same nodeset serves every bench, so the 1 nA runs of the other benches gain too.

## 23. Planted slips that did not only move the noise
Five slips were tried at tt before the replica-lift fault. A sink-gate filter capacitor on the unfiltered side moved the ENC by 0.1 e-, because the sink reference adds little noise. The vref filter capacitors on the unfiltered side left the baseline drifting by 190 mV in 5 us. The pseudo-resistor's gate on vss made the output swing over its whole range after a pulse, and the vref bypass held closed raised the measured gain from 98.6 to 143 mV/fC. A tail reference of four times its width starved the input pair and stopped the CSA. None of these keeps the channel working while it moves the noise, so the planted fault is the Mf replicas' lift resistor. It puts Mf near zero drain-source voltage, which gives the input a parallel noise that does not follow the leakage (ENC 92.6 e-, model error 37.8 % at tt).

## 24. An event in one pixel moved every pixel on the same bias
Two pixels on one bias cell and filter block, with 40000 e- into the first, gave 2.09 % of its pulse (836 e-) in the idle one at tt on the extracted core, and 1.33 % with the core from its schematic. Giving the idle pixel its own copy of one shared line at a time, in a diagnostic copy of the crosstalk bench, showed the share of each line. The pole-zero amplifier kicked vref on every edge, so it now takes its reference from a line of its own (vrefpz), which took the schematic figure to 0.41 %. vgf followed the hit pixel's CSA output through the reset and pole-zero gates, so each pixel's gates now hang on the shared vgf through a PMOS of their own (entry 31). The rest came through vref by way of the input pair's gate capacitance, and through vbn and vbp by way of the buffer sinks, the op-amp tails and the pole-zero amplifier. vref's capacitor went from 20.8 to 62 pF and vbn and vbp got 20 pF each, which gave 0.19 to 0.27 % over the corners with the core from its schematic.

## 25. vref slower to start with its larger capacitor
With 62 pF on vref and the 500 kohm bypass, vref took 133 us to settle after a 1 us supply ramp at tt, against the 100 us of the start-up row. The bypass resistors are a third as long (170 kohm), which keeps the 10 us time constant that was chosen against ringing, and vref settles in 65 us.

## 26. Duplicate device name in the bias cell
The vrefpz filter's nmos was first named XQN, which the headroom detector already used. ngspice stops with 'device already exists' only when the bias cell is flattened into a deck, so the cell looked sound until the nodeset generator ran. It is now XZN.

## 27. Sixteen-pixel operating point
With the simulator's current tolerance of 10 pA, the sixteen-pixel operating point took almost 5 minutes at tt and put vref 30.8 mV below its source, against 2.5 mV for a lone channel, while the current into one pixel's vref was 0.1 fA. vref hangs on its source through gigaohms, so that tolerance leaves its level uncertain by tens of millivolts. At 1e-14 A the run did not finish in 30 minutes. The array bench sets 1e-12 A for itself, which took 2 minutes at tt with the core from its schematic.

## 28. CSA phase margin read as 441.8 degrees
With the reset and pole-zero gates isolated from vgf, the CSA loop's phase turns a whole cycle between 1 and 10 kHz, where the loop gain is about 8 dB, as the gates start to follow the CSA output. The measurement unwrapped the phase from its start and printed 441.8 degrees, which met the 60 degree row for the wrong reason. The phase at the crossover is now brought into (-360, 0] before the margin is taken, with a test that turns a known loop by a whole cycle. Resistances of about 1 and 100 Mohm in place of 10 Mohm gave the same turn, and the 41 kohm isolation of entry 31 has none (86.9 degrees at tt).

## 29. Shaper op-amp input wiring
The first drawn shaper ran each section's op-amp input (opin) down a bank line, across the bottom bus and back, about 85 fF, which made the second section's bandwidth 4.3 % lower than the schematic's. A direct metal4 line from the chain end to the op-amp input, with C2 landing on it, cut it to about 29 fF.

## 30. Layout picture script that could not fail
A `raise SystemExit` inside a `klayout -zz -r` script ends KLayout with exit code 0 and no message, so a missing layout would have left the old picture in place without a word. The script raises RuntimeError, which KLayout reports with exit code 1.

## 31. Isolated reset gates that moved the reset
With each pixel's reset and pole-zero gates on the shared vgf through 10 Mohm, the sign-off's channel bench failed at every corner: the baseline before the third of four events at 1 nA moved 0.74 mV in 5 us against a 0.12 mV limit, and the undershoot at 1 nA rose from 0.0001 to 0.28 % at tt. The 9 pF of gates followed the CSA output for about 90 us after each event, so the reset was no longer one exponential that the pole-zero bank could copy. The isolation PMOS is now 0.6 um long (41 kohm at tt and 54 kohm at ss_cold, measured by `make isolation`, a 0.4 to 0.5 us time constant), which keeps the CSA's edges off the shared line and leaves the reset as it was. The crosstalk at tt moved from 0.149 to 0.160 %.

## 32. A phase margin that passed unstable loops
The fold of entry 28 brought the crossover phase into (-360, 0] before the margin was taken. A loop of 1e4 with poles at 100 Hz, 20 kHz and four at 30 kHz has -377 degrees at its crossover, and the fold read it as a margin of +163 degrees. A loop of 1e5 with poles at 100 Hz and five at 10 kHz read +91.5 degrees. Both close with two right-half-plane poles. The whole turn of entry 28 happened while the loop gain was about 8 dB, so by Nyquist's criterion it was an encirclement of -1 and not a harmless offset. The margin is now taken from the unwrapped phase at every crossover, the worst one counts, and a loop whose phase passes -180 degrees (mod 360) anywhere that |T| is above 1 is refused as unstable or only conditionally stable. The product's loops read the same as before (86.9, 88.0, 84.1 and 88.0 degrees at tt), and the planted Miller slip still gives 37.5 degrees in the second Sallen-Key section.

## 33. Bias lines decoupled to the wrong rail
vbn, an nmos gate line, was held by a capacitor to vdd, and vbp, a pmos gate line, by one to vss. A ripple on vdd then reached vbn at 1.04 V/V and vgf at 2.9 V/V at 100 kHz, and the lone channel's output followed the supply by 1.18 V/V in the shaper's band. Each capacitor now goes to the rail that its devices' sources sit on, and vcp got 20 pF to vdd. That alone took the output to 0.64 V/V at tt.

## 34. A tail-gate filter that could not follow the supply
The CSA output moves about 9 V/V with the input tail's gate-source voltage. The tail-gate filter's rppd chain sat on the substrate, and its body capacitance (about 0.7 pF against 20 pF) kept 1.4 % of the ripple off vbpf, which gave 0.12 V/V at the CSA output and about 1 V/V after the pole-zero stage. The chain now lies over an n-well tied to vdd, and the output follows the supply by 0.175 V/V at tt. A 1 Mohm chain with 80 pF gave 0.164 V/V but doubled the crosstalk between pixels (0.160 to 0.328 % at tt, and three hit pixels moved the fourth by 0.52 %), so it was not kept. Its mechanism was not found.

## 35. Power-up held off by the tail-gate filter
With the chain's body on vdd, vbpf ends a fast supply ramp at vdd, so every CSA tail stays off for several filter time constants. The output sat at 0 V for about 250 us and power-up settling at tt grew from 424 to 650 us. Without a bypass the 1 us power-up run also stopped on a time step too small at 4.2 us. A pmos switch (XSb) now ties vbpf to its reference until the bias cell runs and a small current from vbp has charged a 1 pF node.

## 36. An overloaded pole-zero amplifier kicked the shared vrefpz
150000 e- drove one pixel's pole-zero output to its rail for about 2.5 us. The amplifier's input pair then moved its tail and drain and kicked vrefpz by 4.0 mV, which the idle pixel's pole-zero stage multiplied by about 11 (1367 e- at tt). Holding the idle pixel's vrefpz still, in a diagnostic copy, took its excursion from 21.8 to 3.6 mV. The hit pixel's reset and pole-zero gates also followed its CSA output and lifted vgf by 181 mV, which was the larger part when three pixels were hit at once. Each pixel now reaches vrefpz through 1 Mohm of rppd and 5 pF of MIM of its own, and vgf has 21 pF to vss in the bias cell. The overload figure went to 137 e- at tt and three hits of four to 0.17 %.

## 37. Diagnostic line holds that held every pixel
The first diagnostic runs held one pixel's line with 1 kohm into 1 uF, which also held the line for every other pixel and pointed at the wrong cause. A voltage-controlled copy of the line, filtered by 1 Gohm into 1 uF, holds one pixel's tap without loading the line.

## 38. Four- and sixteen-pixel operating points
The four-pixel operating point at ss_cold on the extracted cells fell into gmin stepping, with singular-matrix warnings on floating extracted nets, and had not finished after 15 CPU-minutes. `.options rshunt=1e14`, as in the core step bench, solves it in 28 iterations. With sixteen pixels ngspice's default sparse solver reached 1.0 million fill-in entries at eight pixels and had not finished after 28 CPU-minutes at sixteen. KLU solves eight pixels with 54 thousand and the same margin to 0.001 degree, but it stops with "cannot create a new element" on a nodeset for a net between two rppd segments, so the sixteen-pixel nodeset leaves those nets out, and its operating point needs `rshunt=1e13`, which moves vref and vrefpz by less than 1 mV. KLU is used only in the sixteen-pixel operating-point, ac and transient benches, because it breaks .noise.

## 39. vref's array drop was the simulator's tolerance
The sixteen-pixel operating point read vref 30 mV above its source on the extracted cells and 0.4 to 0.9 mV below it on the schematic core, depending on the starting guess. A gigaohm node resolves only to the current tolerance times its resistance. Read through zero-volt sources in a pixel's taps, each pixel draws less than 1e-17 A from vref and vrefpz at every corner and leakage, so the lines bench now turns sixteen times that current into a drop through each pseudo-resistor's measured current-voltage curve, and the drops come out at a microvolt or less.

## 40. Power-up run stopped on a time step too small
With the tail-gate bypass in the filter block, the power-up bench with a 1 us ramp stopped at tt with a time step too small near 0.49 ms (node tp1), with step limits of 1 us and of 0.5 us (the latter at ss_cold, near 0.52 ms). A truncation tolerance of 1 instead of ngspice's 7 ran every corner at 1 us steps, with figures within 0.1 % of the 200 ns runs (594.2 against 594.3 us of settling at tt).

## 41. Sixteen-pixel operating point at ss_cold
After the local vrefpz filters, the vgf capacitor and the tail-gate filter's n-well were merged, the vgf buffer bench's sixteen-pixel operating point at ss_cold failed direct Newton, gmin and source stepping, and ngspice's fallback transient had not finished after 30 minutes in CI. rshunt of 1e12 instead of 1e13 and nodesets for every pixel's local vrefpz node, alone and together, failed the same way. Cause: the local filter was four rppd segments in series, and the three nets between them in each pixel had no starting guess (KLU cannot take a nodeset there). In a scratch copy of the deck with the four segments replaced by an ideal 1 Mohm, or by one rppd of their total length, the operating point converged by direct Newton in about 2 minutes. Fix: the filter is one rppd device of four segments' length in the schematic (spice/channel.spice), to be folded when drawn. The bench now gives 77.1, 76.4, 78.7 and 78.1 degrees at tt, ss_cold, ss_hot and ff_hot (signoff sim signoff/telcharge.toml vgf_buffer, 2026-12-24). The 0.1 pS shunt that KLU's operating point still needs moves a lone channel's levels at ss_cold (vref by 17 mV, the output by 37 mV, in scratch operating points with and without it), but the vgf loop's margin in a one-pixel scratch copy of the bench only from 90.56 to 90.44 degrees. Without the shunt, or at 0.01 pS, direct Newton failed again in the sixteen-pixel scratch copies.

## 42. Bias start-up at the fast, cold, low-supply crossing
The crossings rerun found that the startup bench's operating point at the final supply fails at ff, 3.0 V, 0 C with best-case passives and falls back to a transient, which the measurement refuses, so the start-up rows had no value there. The previous crossings run solved the same case (57.8 us). Since then the bias cell has changed only by its wrapper level and its decoupling capacitors, which carry no dc current; which of these moved Newton's path was not isolated. The cause that the fix addresses: the startup bench was the one bench that solved the bias cell from ngspice's own start, with no nodeset, and the start-up logic gives that cell more than one solution. Fix: tools/nodeset.py writes the bias cell's typical levels as build/nodeset_bias.inc, which the bench includes, with a 0 V initial condition on each of those nodes, because ngspice otherwise starts the uic ramp from the nodesets (a try with the nodesets alone stopped on a time step too small at the ramp's first point). The ramp's figures did not move: at tt the units settle in 15.135 and 13.445 us as before, and vref's settling moved from 73.326 to 73.311 us with its final level; ff_cold_low now gives 60.4 us (signoff sim with that crossing added as a corner, and `make crossings` on 6545bbe). The worst start-up figure, 96.1 us at ss_cold against 100 us, moved from 96.135 to 96.107 us with the new start, and the previous session found 96.04 us with reltol 2e-5, so neither the start nor the tolerance moves it by 0.1 us.

## 43. Sixteen pixels did not power up
The first sixteen-pixel power-up record (`make array-powerup` at tt on commit f0f6979) ran 2 ms past the ramp, and every CSA input stayed 0.45 to 0.5 V below vref all that time, so the 20000 e- event gave no pulse. The sink gate line vsnf was still charging (0.14 V at 20 us, 1.11 V at 2 ms), because sixteen pixels' sink devices add about 80 pF (by their gate area) to the filter's 20 pF behind 4 Mohm, and the lone channel had hidden that. A scratch rerun without the node shunt and the nodeset stuck the same way, so it was the circuit and not the simulator. Fix: two NMOS switches tie vsnf and vcnf to their references while pon is low, as XSb already does for vbpf. In a two-pixel scratch copy of the bench the outputs then settle 183 us after the ramp, and the lone channel's power-up fell from 594 to 176 us at tt and to 221 us at ss_cold (`bash .ci/run` on 255910a).

## 44. The array power-up target moved by the node shunt
The power-up bench compared each output with its operating point, which for sixteen pixels needs 0.1 pS from every node to ground. That shunt put the two-pixel scratch copy's operating point 30 mV below the settled output, against a 6.6 mV band, so no output could be called settled. The array record now takes each output's level at the event as its target, requires that it held for 100 us, and prints the distance from the shunted operating point. The lone channel's rows, which need no shunt, keep the operating point.

## 45. Indirect compensation of the shaper op-amps raised the supply figure
The supply rejection row blamed the shaper op-amps' PMOS output devices, whose gates the Miller capacitor held to the output. Indirect compensation (split-length input devices, Cc returned to the x-side joint, 10 uA sinks on the joints) cut the shaper and buffer's own response to vdd from 0.127 to 0.039 V/V at tt, but the whole channel rose from 0.175 to 0.183 V/V (0.183, 0.191, 0.201 and 0.186 V/V at the four corners, `signoff sim signoff/telcharge.toml ripple` on branch psrr at d079921). Cause: below 300 kHz the CSA output follows vdd by about 0.04 V/V and the pole-zero stage multiplies that by about ten, and the old op-amps' ripple had partly cancelled it. The change waited on branch psrr until the CSA's share was mended (note 48), and is now merged. The Miller fault's slip (Cc to vss) leaves that op-amp outright unstable, which the margin measurement refuses, so the branch plants Cc's first-stage end on the tail instead. Without the 10 uA sinks on the joints the loop gain in place levelled off about 10 dB below unity above the crossover, and the gain margin was 9 dB at tt. The Miller capacitor on x had passed about 0.12 V/V of supply ripple from 400 kHz up.

## 46. Sparse's solution at 1 nA
At 1 nA of leakage the pulse bench took three times as long as at 50 pA (196 against 69 s at tt), with 9.3 Newton iterations a time point against 3.3 (ngspice's `rusage all`). The step count rose only from 1594 to 1984, and a plain current source in place of the leakage model was as slow, so the circuit's state, not the model, defeated ngspice's default Sparse solver. Its answers drifted with it: the lone Cinj copy, which no other part touches, read 10.586 fC per volt at 1 nA against 10.525 at 50 pA, and the linearity bench read 10.673. KLU solves the same decks in 3 to 4 iterations a point, gives the lone Cinj copy 10.511 to 10.525 fC in every bench, and moves the other figures at tt by less than 1 % except the 1 nA gain (99.14 to 99.72 mV/fC, which the Cinj reading explains) and sub-femtoampere line currents. KLU cannot take a nodeset on a net that only rppd segments touch, so tools/nodeset.py leaves those nets out of every nodeset; the transient, dc and ac benches use KLU, the noise bench keeps Sparse, whose .noise KLU breaks, and the stability bench keeps Sparse, because with KLU the unbonded pixel's operating point failed at ss_cold and at ss, 3.0 V, 0 C with best-case passives, where gmin stepping with Sparse succeeds. Scratch runs of every bench at tt (`signoff sim signoff/telcharge.toml BENCH --corner tt`, each on one core, eight at a time) took 1.9 to 6.3 times less time than the CI run of 255910a.

## 47. Sixteen pixels oscillated after power-up
The sixteen-pixel power-up record on the design of note 43 had not finished after more than 3 hours. A scratch run with a 300 us wait, which took 54 minutes, showed why. From 105 us after the ramp every pixel's pole-zero output swung between the rails in step, in a relaxation cycle of about 20 us, vgf swung between 0.85 and 1.75 V, and ngspice never took a long step. Sixteen identical pixels with the same input move together, so one pixel whose shared-line currents are counted sixteen times gave the same waveforms (vgf equal to four digits at 50, 100 and 200 us) in 3 minutes. Counting one line at a time only once stopped the cycle only for vbp. The pole-zero amplifier's output source has its gate on vbp and its drain swings the whole supply, so sixteen pixels' gate-drain charge moved vbp, and vbp sets the bias cell's vgf replica and vref currents. A vgf buffer with four and with ten times its current still oscillated. Fix: each pixel takes vbp through its own 1 Mohm and 5 pF to vdd, as it takes vrefpz. Sixteen pixels then settle 358 us after the ramp at tt, and the neighbour rows improved at tt: crosstalk from 0.083 to 0.034 %, three of four hit from 0.186 to 0.105 %, overload from 135 to 98 e- (`signoff sim signoff/telcharge.toml BENCH --corner tt` before and after). The sixteen-pixel transient moved the other way, from 0.051 to 0.066 % of the hit pulse (`make array-transient` on 6545bbe and f93e900), still far inside the 0.5 % that the two-pixel row allows. The powerup16 bench now runs this sixteen-pixel power-up at every corner, and on the design without the local filter it gives 1592 us at tt, where the cycle stopped once the vref bypass let go.

## 48. The tail-gate line's own load set the CSA's supply response
Below 300 kHz the lone channel followed vdd through the CSA tail. Each pixel hangs about 70 fF of tail overlap and core wiring from vbpf to ground, against the filter's 20 pF to vdd, so vbpf lagged vdd by 3.6 mV/V at 100 kHz. With the tail units' own output conductance (gds/gm 1.6e-3 at ss_hot) the tail current followed vdd, the tail node moved by about 1 mV/V, and the input device's 1 pF of gate capacitance put that on the input, about 21 times over at the CSA output (0.029 V/V) and ten times more at the pole-zero output. A scratch deck holding each pixel's vbpf at an ideal copy of vdd cut the CSA's share from 0.029 to 0.009 V/V at 100 kHz, and holding any other line moved it by 0.002 V/V or less. vcnf, which sees the mirror node d2 and vcp through the cascodes' overlap, carried 3.6 mV/V of ripple at 10 kHz with 20 pF and 0.9 mV/V with 80 pF. Fix: 160 pF on vbpf and 80 pF on vcnf in the filter block, with 4 pF on its power-up node, because with the larger line the bypass let go early and the output took 1.1 ms to settle at ss_cold. Together with the op-amps of note 45 the row read 0.064, 0.070, 0.084 and 0.075 V/V at the four corners (`signoff sim signoff/telcharge.toml ripple` on cc456ac, before the local vbp filter of note 47), and both changes are merged. Degenerating or cascoding the tail, tried on scratch copies of the extracted core, lost at ss_hot for lack of headroom at 3.0 V. The larger vbpf capacitor raised the two-pixel crosstalk at tt from 0.083 to 0.106 %, because the vbpf kick had partly cancelled the other paths between pixels, and the op-amps draw about 40 uA more per pixel.

## 49. KLU at ss_cold in the array benches
The first CI run after the move to KLU (`bash .ci/run` on a clean clone of 7be1467) lost four array rows at ss_cold. The two-pixel crosstalk and overload benches' operating point failed in gmin and source stepping and ended in a transient one, which the measurements refuse. The lines bench's vref current-voltage curve fell between neighbouring points below 10 pA, which its measurement refuses. The vgf buffer bench with sixteen drawn-out pixels spent 29 minutes in true gmin stepping at ss_cold, and its operating point failed too; its 0.1 pS shunt from every node had already been needed at the other corners. Fix: the crosstalk and overload benches take 10 fS from every node to ground, as the simultaneous bench does, which gave 0.1016 % and 158.3 e- at ss_cold against 0.1007 % and 157.2 e- with Sparse and no shunt, in a third of the time. The lines bench goes back to Sparse, whose curve at ss_cold rises at every point. The vgf buffer bench now holds one pixel whose current into every shared line is counted sixteen times, as the powerup16 bench does, which in the small signal is the sixteen pixels' load. With the old bench's options it gave 77.092 deg at tt against 77.089 with sixteen pixels; without the shunt, which moved the bias levels, it gives 78.6 deg, solves with Sparse at every corner and takes about a minute. (Scratch runs of `signoff sim signoff/telcharge.toml BENCH --corner CORNER` on 11592ba.)

## 50. The pole-zero output's supply share came from the CSA
With sixteen pixels in step the ripple row gives 0.079, 0.083, 0.083 and 0.097 V/V at tt, ss_cold, ss_hot and ff_hot in the 2 us code, 0.1015 V/V at ff, 3.0 V, 0 C with best-case passives, 0.165 V/V at 794 kHz in the 1 us code and 0.045 V/V in the 6 us code at tt (`signoff sim signoff/telcharge.toml ripple` on 62a4ea4, the last corner from a scratch copy of the limits with that corner added). The pole-zero output follows vdd by up to 0.378 V/V at tt. A scratch deck added a probe pixel beside the array whose every line pin was driven from a copy of the line, each copy either following its line or held at its operating point through 1 Gohm into 1 uF, so each line's share could be read alone at tt; the shares summed to the full response at every frequency. The pole-zero amplifier's own share (its output less the CSA output times the stage's gain for an injected charge, 7.5 at 100 kHz and 9.5 at 1 MHz) is at most 0.009 V/V, so nearly all of the pole-zero output is the CSA output times that gain. At 100 kHz the CSA output takes 0.052 V/V from vdd and the tail-gate line together (vbpf lags vdd by 0.65 %, from sixteen pixels' ground load against its 160 pF) and 0.042 V/V in opposite phase from vref, which carries 0.0007 V/V. With every supply-side line (vbp, vcp, vbpf) an exact copy of vdd and every ground-side line quiet, the CSA output still follows vdd by 0.007 V/V at 100 kHz and 0.028 V/V at 1 MHz, and the channel's output by 0.063 V/V at 501 kHz in the 2 us code and 0.124 V/V at 891 kHz in the 1 us code at tt (0.074 and 0.076 V/V in the 2 us code at ff_hot and at ff, 3.0 V, 0 C). That share lies inside the drawn CSA, so no line or filter outside the core can bring the 1 us code under 0.1 V/V, and the 0.03 V/V aim is out of reach in every code.

## 51. Larger line capacitors that moved the supply response the wrong way
Because the vbpf lag and vref's ripple cancel in part below 300 kHz, sizing one without the other made the response worse. The tries, each in the filter block or the bias cell's vref decoupling at tt (`signoff sim signoff/telcharge.toml ripple`, scratch edits not kept):

| change | 2 us | 1 us | 6 us |
|---|---|---|---|
| none | 0.079 | 0.165 | 0.045 |
| vbpf 640 pF | 0.078 | 0.153 | 0.039 |
| vbpf 640 pF, vcnf 320 pF, vsnf 80 pF | 0.080 | 0.156 | 0.040 |
| the same and vref 124 pF | 0.068 | 0.138 | 0.047 |
| vbpf 640 pF, vsnf 80 pF, vref 124 pF | 0.082 | 0.138 | 0.055 |
| vbpf 320 pF, vsnf 80 pF, vref 124 pF | 0.125 | 0.153 | 0.071 |

The third row gave 0.068, 0.067 and 0.099 V/V at ss_cold, ss_hot and ff_hot, so it cost about 250,000 um2 of MOS capacitor per array for a worse worst corner. The fourth gave 0.074, 0.081 and 0.080 V/V at ss_cold, ss_hot and ff_hot, but the doubled vref capacitor doubled vref's settling behind its 170 kohm bypass, and the start-up row with a 1 us ramp rose from 73 to 142 us at tt and from 96 to 186 us at ss_cold (`signoff sim signoff/telcharge.toml startup --corner tt,ss_cold`). None was kept. A larger vref capacitor can only follow a faster vref start-up.

## 52. Cinj read from a transient integral
The overload bench took Cinj from the integral of the lone Cinj copy's current in the main transient, and with a fixed 2.2875 V step it injected 133,000 e- at ff_hot and about 160,000 e- at the slow corners. With the step set from that Cinj, the integral read 1.036e-14 F at tt in one scratch run and 1.055e-14 F in another whose only change was in the bias cell, because the 20 ns current pulse through the copy is integrated on whatever time steps the rest of the circuit takes. The bench now reads Cinj from a one-point ac analysis of the copy (1.0556e-14 F at tt), sets the overload step to 150000 q/Cinj with `alter` before the transient, and the measurement refuses a run whose charge through Cinj is more than 1 % from 150000 e-. The runs of note 53's design read back 150,010 to 150,040 e- at every corner and both leakages (`signoff sim signoff/telcharge.toml overload --corner tt,ss_cold,ss_hot,ff_hot`).

## 53. Event rows at 1 nA
The crosstalk, overload and three-of-four benches had only run at 50 pA. At 1 nA and tt they gave 0.355 %, 431 e- and 0.754 % on 56c6348 (`signoff sim signoff/telcharge.toml BENCH --corner tt --at il=1n`), against limits of 0.5 %, 400 e- and 0.5 %. A hit pixel's 9 pF of reset and pole-zero gates follow its CSA output and kick the shared vgf by 44 mV (three hits) or 74 mV (overload), and at 1 nA each idle pixel's Mf has about twenty times the transconductance that it has at 50 pA. The attempts below were run on scratch copies of the design with the same command at 1 nA. Overload figures before note 52's fix carry the fixed step.

| attempt | three of four | overload | start-up, 1 us ramp at ss_cold and tt | result |
|---|---|---|---|---|
| vgf buffer tail 2.5 to 10 uA, no capacitor | 0.699 % (tt) | 395 e- (tt) | not run | three of four over its limit |
| 60 pF of nmos gate on vgf | 0.331 % (tt) | 180 e- (tt) | not run | aims missed |
| 60 pF and the 10 uA tail | 0.319 % (tt) | 147 e- (tt) | not run | aims missed |
| 120 pF, 2.5 uA tail | 0.226 % (tt) | 100 e- (tt) | 95.8 and 75.6 us (vgf last) | start-up at tt 2.3 us slower |
| 120 pF, 10 uA tail | 0.230 (tt), 0.216 (ss_cold), 0.254 % (ff_hot) | 88 e- (tt) | 95.95 and 72.84 us | 1 ms ramp slower by 1.9 and 2.0 us (vgf) |
| 180 pF, 10 uA tail | 0.248 % (ff_hot) | not run | not run | little gained for 50 % more area |
| 120 pF, 15 uA tail | not run | not run | 96.11 and 73.13 us | vref 0.04 us later at ss_cold |
| 120 pF, 20 uA tail (kept) | 0.226 (tt), 0.215 (ss_cold), 0.202 (ss_hot), 0.252 % (ff_hot) | 72, 117, 80 and 81 e- | 96.09 and 73.40 us | see below |

On the kept design the crosstalk row reads 0.058 to 0.085 % over the four corners and both leakages, the overload row 72 to 117 e- and the three-of-four row 0.178 to 0.252 %, the last at ff_hot and 1 nA (`signoff sim signoff/telcharge.toml BENCH --corner tt,ss_cold,ss_hot,ff_hot`).

The buffer's current alone does little, because the kick rises in about 0.3 us, faster than the buffer's loop, and what matters is its height. The line's capacitance sets that height. With the 2.5 uA tail the larger line made vgf the last bias line to settle at tt (75.6 against 73.3 us after a 1 us ramp), and with a 10 uA tail vgf still settled 1.9 us later at ss_cold after a 1 ms ramp (47.6 against 45.7 us). With 20 uA it settles in 45.3 and 37.7 us after the 1 ms ramp at ss_cold and tt, against 45.7 and 37.9 us before (`signoff sim signoff/telcharge.toml startup --corner ss_cold,tt`). The tail's larger gates load vbp, so the bias units settle about 0.5 us later and vref moved from 96.07 to 96.09 us at ss_cold and from 73.31 to 73.40 us at tt, within the 0.1 us that note 42 found for the start and the tolerance.

About 0.24 % of the three-of-four figure at ff_hot is not carried by vgf: an ideal 10 nF on vgf left 0.240 % at 1 nA. In that run vbn moved by 1.6 mV, vcn by 1.3 mV, vcp by 1.2 mV and vbp by 0.6 mV. 20 pF more nmos gate on vbn took the 10 uA-tail design from 0.254 to 0.220 % at ff_hot and 1 nA, and was not kept, because that line was not part of this repair.

## 54. Lumped array loads on the start-up bench
The start-up bench first loaded the bias cell with sixteen times each pixel's gate devices (m=16) and its local vbp and vrefpz filters (rppd with m=16, MIM of sixteen times the area). After a 1 us ramp at tt it gave 219.7 us (vref last) on the bias cell as it stood, against 207.1 us (vgf last) for one extracted pixel whose line currents are counted sixteen times, and the two disagreed by 40 us or more in each signal. Cause: every pixel's CSA output swings to the rail once its tail comes on, about 100 us after the ramp, and its 9 pF of reset and pole-zero gates and its input pair carry that swing onto vgf and vref. No lumped gate reproduces it. The lumped copy also drifted vref by 110 mV after a 10 ms ramp, through the gate of the lumped CSA reference device held at vdd, and stopped on a time step too small 32 ms into the 100 ms ramp. Fix: the startup bench runs one pixel with fifteen more in step (benches/instep16.inc). It costs about 11 CPU-minutes a corner at tt (67, 91, 218 and 281 s for the four ramps).

## 55. Bias start-up with sixteen pixels
With sixteen pixels in step the bias cell took 207.1 us to settle after a 1 us ramp at tt (units 174 to 180 us, vref 187 us, vgf 207 us). Three causes ran in series. The start-up injection stopped when the units carried about a sixth of their current, and the constant-gm loop then crept up with 100 pF more on vbp. vraw, the vref source, charged vref and the sixteen local vrefpz filters (80 pF behind 62.5 kohm and the 245 kohm bypass) through about 80 kohm, so vref and, through mfsrc and the replicas, vgf followed with a 50 us tail. The pixels' CSA outputs then kicked vgf to 2.8 V, which the 5 uA vgf buffer took 50 us to bring back. Scratch runs at tt, each on top of the one before: seven more vgf buffer tail units gave 185.8 us, the start-up pull-up a tenth as long (XSpu) 166.3 us, and the vref source at four times its current with rppd four times as wide 127.8 us. In spice/bias.spice the first two are kept and the buffer's extra tail units are switched in only while open is low, which gives 129.2 us at tt (unit_n last, vref 114.4 us, vgf 129.0 us; `signoff sim signoff/telcharge.toml startup --corner tt`). The remaining time is the pixels' own CSA start, which follows the filter block's tail-gate line. When this was merged with the vgf line repair of note 53, whose buffer tail carries eight units at all times, the switched units were left out.

## 56. Filter references boosted at power-up
To bring the CSA tails on sooner, the tail-gate and sink references in the filter block were given seven more units each while pon was low, each extra diode through its own switch. After a 1 us ramp at tt the start-up figure went from 127.8 to 311.9 us (tail gate only) and 343.6 us (both). The switches' drops moved the references by about 0.1 V while boosted, so every CSA started a second time when the bypass let go, about 300 us after the ramp. The change was not kept.

## 57. The tail-gate bypass lets go during a 1 ms ramp
With sixteen pixels in step the bias cell settles 593 us after a 1 ms ramp at tt, and 617 us on the bias cell before note 55. pon charges from vbp during the ramp and opens the tail-gate bypass before the ramp ends, so the rest of the ramp lifts vbpf by about 0.3 V through its 160 pF to vdd. vbpf then returns through 4 Mohm, and the CSA tails come on 420 us after the ramp, when every CSA output swings the rail and kicks vref by 150 mV and vgf by 0.5 V. Fix: a ramp detector in the filter block, 1.9 pF from vdd into a diode-connected nmos whose sixteen-fold mirror pulls pon down, holds the bypass while vdd rises, so no port had to be added. In a scratch copy of the in-step bench at tt the 1 ms ramp then settled in 40.1 us (vgf last), and the 1 us ramp moved from 129.2 to 128.9 us. The bench then gave 128.9 and 40.1 us at tt and 153.7 and 47.6 us at ss_cold for the 1 us and 1 ms ramps (`signoff sim signoff/telcharge.toml startup --corner tt,ss_cold --at ramp=1u,1m`), so the 1 us ramp still misses the row.

## 58. The 100 ms ramp stopped on a time step too small
On the merged design the start-up bench, with steps of at most a 20000th of the ramp, stopped 41 ms into the 100 ms ramp at tt on a time step too small, and took 218 and 281 s for the 10 ms and 100 ms ramps (`signoff sim signoff/telcharge.toml startup --corner tt,ss_cold,ss_hot,ff_hot`). The limit during the ramp is now a 2000th of its length, and a pulse source whose edges are breakpoints keeps the steps at 1 us or less from the end of the ramp on, so the settling is resolved as before. Every ramp then ran at every corner, the 1 us and 1 ms ramps gave the same figures to four digits (135.96 us at ss_cold, 40.066 us at tt after 1 ms), and the two slow ramps read 0 us at every corner, with the sixteen runs taking 33 CPU-minutes against 48.
