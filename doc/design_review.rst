==========================================
telcharge channel: design review findings
==========================================

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. The table below holds each failing case they
showed, with its severity, the fix taken into the plan and the test or run
that covers it. Runs named "all corners" stand in the sign-off run; where a
run does not yet hold at every corner the row is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - The vref filter cannot be quiet and also settle in 100 us; vgf has
       the same problem with its nanoampere replica.
     - serious
     - vref filtered by a MOS pseudo-resistor (78 to 187 Gohm) and 20.8 pF,
       shorted by a bypass that the start-up circuit holds; vgf buffered.
     - startup bench, 1 us and 1 ms ramps, all corners; noise bench with
       the real bias cell and the open bypass.
   * - 2
     - Gain at the slow corners sits on the 80 mV/fC limit.
     - serious
     - Gain centred at 103.5 mV/fC at tt on the whole chain; the pulse bench
       prints the follower's own gain.
     - pulse bench, all corners (gain, follower_gain); linearity bench at
       40000 e- and 1 nA.
   * - 3
     - Rs in rhigh breaks time-constant tracking; Rs in rppd is a
       distributed line.
     - serious
     - N = 200, Cpz = 9.93 pF, Rs = 1.58 Mohm rppd in 8 segments, Cs = 0.95 pF.
     - ``make rs-segments`` (Rs as 1, 8 and 16 segments, pulse and
       undershoot at tt, recorded in doc/rs_segments.md); pulse and
       undershoot benches on the segmented netlist, all corners.
   * - 4
     - The peaking-time budget left out the CSA rise.
     - serious
     - CSA drives Cpz through a follower; Sallen-Key resistors set 10 %
       short so the measured peak sits at 1.93 us at tt.
     - pulse bench prints peaking_us and csa_rise_ns, all corners.
   * - 5
     - The code table is wrong because tau0 is not switched.
     - serious
     - Ra : Rb : Rc = 0.44 : 0.56 : 2.80; gain stated per code.
     - modes bench: peaking and gain of all four codes at tt.
   * - 6
     - A correct channel prints a negative undershoot.
     - serious
     - undershoot_pct = max(0, baseline minus minimum) over the peak, with
       tail_pct printed apart and a drifting baseline failing the run.
     - tests/test_measure.py (1 % dip, no dip, positive tail, dip before
       the peak, missing and truncated records).
   * - 7
     - The PZC loop's feedback factor rises above the crossover.
     - serious
     - PZC amplifier compensated as a unity-gain two-stage amplifier; each
       loop opened with the others closed.
     - stability bench (Tian probes at the CSA, PZC and both op-amp
       outputs), all corners; channel bench at tt checks the 40000 e-
       event.
   * - 8
     - The white-noise line was below the kit's floor.
     - minor
     - Input pair at 125 uA per device; Ctot taken as about 5 pF.
     - noise bench, all corners.
   * - 9
     - The pole-zero matching figures were wrong in both directions.
     - minor
     - Mf and each pole-zero unit about 20 um2, 200 separate instances.
     - undershoot bench with 20 mismatch samples at 200 pA and 1 nA.
   * - 10
     - The 1 us code swings the first Sallen-Key section below its range.
     - minor
     - The Q 0.52 section comes first.
     - modes bench: 40000 e- at 1 nA in the 1 us code at tt
       (fullscale_1us_error_pct).
   * - 11
     - Charge taken at the injection source includes what its wire load
       takes, so the gain reads low and full scale is short.
     - serious
     - Charge is Cinj times the step across Cinj, with Cinj's value
       simulated alone at the same corner in every bench.
     - measurement tests (charge read across qa and qb); every transient
       bench.
   * - 12
     - Fitting the noise model code by code cannot separate the series and
       1/f coefficients, so the optimum peaking time is arbitrary.
     - serious
     - The model must take each code's shape factors from the known shaper
       response and fit one set of coefficients per corner across codes.
     - model bench, every corner (row model_agreement, with the optimum
       peaking time checked on .noise at one leakage); tests/test_model.py
       (shape factors of CR-RC^n, a synthetic table recovered);
       ``make model-record`` (doc/model.md).

Review of the first channel
===========================

The first complete channel was read as netlists, decks and waveforms, and its
noise, start-up and overload were simulated again. The table gives each
finding with the repair and the run that covers it. Figures are listed in the
datasheet with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - The CSA's support devices add 81 e- against a 20 e- budget: long MOS
       filter capacitors, folding sinks at the triode edge, cascodes, loads.
     - serious
     - Filters moved into a shared filter block with short-finger
       capacitors; sinks, tail and follower source on low-density
       references; sinks held at 0.55 V by a local cascode replica; wider
       cascodes.
     - noise bench, every corner, with the share of each device group
       (share_*_e); tests/test_measure.py checks that the shares of a
       recorded tt summary add up to its total within 5 %.
   * - R2
     - vref is released early on a slow supply ramp.
     - serious
     - The hold stays on until vdd clears the Mf replica by about 0.8 V,
       and a 1 to 2 ms timer keeps the vref bypass closed after release.
     - startup bench judged against the operating point; rows startup
       (1 us, 1 ms) and startup_slow (10 ms, 100 ms), every corner.
   * - R3
     - The idle output follows the supply (45 e- per mV) and the leakage.
     - serious
     - vref from two unit currents through matched rppd and a VGS
       multiplier, no longer a divider of vdd.
     - baseline bench at tt (out_vdd_mv_per_v, out_vdd_e_per_mv,
       out_leak_mv_per_pa); row baseline_supply.
   * - R4
     - The channel is too large for a pixel.
     - serious
     - Bias filters moved out of the core into a block shared by an
       array; the core is drawn and its area reported.
     - signoff/core.toml (core.area_um2); the drawn core is still over
       its 28,900 um2 budget and stays on the pending list.
   * - R5
     - Cpz is one plate that the kit cannot draw, and the undershoot
       figure tests nothing.
     - serious
     - Cf and Cpz are 201 identical 5.7 um MIM units in one common-centroid
       array of the drawn core.
     - ``make cf-wiring`` (1 fF across Cf, undershoot at 200 pA and 1 nA,
       recorded in doc/cf_wiring.md); undershoot rows on the extracted core.
   * - R6
     - The 40000 e- event at 1 nA reads 2.0006 % high at ss_cold.
     - serious
     - The cause was the CSA, whose gain moved with its output level while
       the sinks sat at the triode edge, not the first Sallen-Key section.
       The R1 repair removed it.
     - channel bench, row function, every corner.
   * - R7
     - The channel's own power-up and an unbonded pixel are never shown.
     - minor
     - None needed in the circuit beyond the R2 bias repairs.
     - powerup bench from 0 V without nodeset, 1 us and 10 ms ramps, every
       corner (rows powerup_settle, powerup_gain); stability bench with no
       detector (row csa_phase_margin_unbonded), loops opened in the
       product's own channel_loops netlist.
   * - R8
     - The gain rises with leakage and the gain row runs at 50 pA only.
     - serious
     - The CSA repair of R6 halved the rise; the rest follows the CSA's
       finite speed against the faster reset at 1 nA.
     - pulse bench at 1 nA, row gain_1na, every corner.

The signed-off channel was then reviewed as an array uses it: two pixels on
one bias cell and filter block with an event in one of them, and the shared
lines loaded by sixteen pixels. Its findings follow in the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R9
     - An event of 40000 e- in one pixel moves an idle pixel on the same
       bias and filter by 2.1 % of its pulse (about 830 e-), through vref
       and vgf.
     - serious
     - The pole-zero amplifier takes its reference from a line of its own
       (vrefpz), and vref's wiring in the core keeps away from it. Each
       pixel's reset and pole-zero gates hang on the shared vgf through a
       PMOS of 41 kohm at tt. vref's filter capacitor is 62 pF and vbn and
       vbp carry 20 pF each in the bias cell.
     - crosstalk bench (two pixels, shared bias and filter, extracted
       cells), row crosstalk at every corner, at most 0.5 %.
   * - R10
     - vref sags 2.6 mV for each channel on it, and the vgf buffer sees
       about 9 pF a channel.
     - serious
     - vref's pseudo-resistor is about 0.9 Gohm with 62 pF, so its time
       constant stays near 50 ms. Above about 200 kHz the vgf isolation
       hides each pixel's gates from the buffer. A lone channel's drop in
       the same bench is below 0.1 mV, and much of the earlier figure was
       the simulator's current tolerance (failure note 27).
     - lines bench (one pixel's current into vref and vrefpz through
       zero-volt sources, times sixteen, through each pseudo-resistor's
       measured current-voltage curve), rows array_vref_drop,
       array_vrefpz_drop and array_out_shift at every corner at 50 pA and
       1 nA; vgf_buffer bench (the buffer's loop opened in the bias cell with
       sixteen extracted pixels on vgf), row vgf_buffer_phase_margin at every
       corner; ``make array-transient`` (doc/array_transient.md). The
       sixteen-pixel power-up record is on the pending list.
   * - R11
     - The pixel does not fit a 250 um pitch, and the shaper and buffer
       areas are estimates.
     - serious
     - The shaper (both sections with their op-amps) and the buffer are
       drawn from kit PCells and signed off alone, each with its area as a
       goal. The core is not compacted yet.
     - signoff/shaper.toml and signoff/buffer.toml (DRC, LVS, extraction,
       one row each, area goals 25,000 and 1,500 um2); the channel
       simulates all three extracted cells at every corner. The core's
       33,000 um2 goal is on the pending list.

The array-ready pixel was then read as a chip uses it: a supply shared with
digital logic, events above full scale, several pixels hit at once and
sixteen pixels on the lines. Its findings follow. The covering runs are the
sign-off of signoff/telcharge.toml in ``bash .ci/run`` on a clean clone of commit 4711c61 of 2026-12-24 (SIGNOFF PASS).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R12
     - Ripple on vdd reaches the output at 1.05 V/V at 100 kHz and
       1.18 V/V in the shaper's band, because vbn was decoupled to vdd and
       vbp to vss.
     - serious
     - Every bias line is decoupled to the rail its devices sit on (vbn to
       vss, vbp and vcp to vdd). The CSA tail-gate filter's resistors lie
       over an n-well on vdd, so vbpf follows the supply, with a bypass
       that ties vbpf to its reference at power-up. The shaper op-amps are
       compensated indirectly, so their PMOS output gates follow vdd, and
       the filter block carries 160 pF on vbpf and 80 pF on vcnf, because
       each pixel's own load on vbpf made it lag vdd (failure notes 45 and
       48). The output follows vdd by 0.065 to 0.085 V/V.
     - ripple bench (lone channel, ac source on vdd, 1 kHz to 1 MHz), row
       supply_rejection at every corner, at most 0.1 V/V: 0.065, 0.071,
       0.085 and 0.075 V/V at tt, ss_cold, ss_hot and ff_hot, met;
       doc/ripple_tt.png (``make ripple-plot`` on 11592ba).
   * - R13
     - 150000 e- into one pixel moves its neighbour by about 1400 e-, and
       three of four pixels hit by 40000 e- move the fourth by 0.38 %.
     - serious
     - The overloaded pole-zero amplifier kicked vrefpz, which the idle
       pixel's pole-zero stage multiplies by 11. Each pixel reaches vrefpz
       through 1 Mohm and 5 pF of its own. vgf has 21 pF to vss, so the hit
       pixels' gate charge stays off the line.
     - overload bench (two pixels, 150000 e-, the idle pixel's gain from a
       later pulse), row overload at every corner, at most 400 e-;
       simultaneous bench (four pixels, three hit at once), row
       simultaneous at every corner, at most 0.5 %.
   * - R14
     - The sixteen-pixel vref figure is the operating point's current
       tolerance times a gigaohm, and vrefpz has no row.
     - serious
     - None in the circuit for the drops. Each pixel draws less than
       1e-17 A from vref and vrefpz, so the drops are a microvolt or less.
       The sixteen-pixel power-up showed that the sink gate line, with
       sixteen pixels' sink gates on it, was still charging 2 ms after the
       ramp while every CSA stayed off. The filter block now ties the sink
       and cascode lines to their references at power-up, as it already
       did the tail line. The record on the mended design then found the
       sixteen pixels in a 20 us relaxation oscillation, driven by their
       pole-zero output sources' gate-drain charge on the shared vbp. Each
       pixel now takes vbp through 1 Mohm and 5 pF of its own, as it takes
       vrefpz. Each pixel's local vrefpz resistor is one device in the
       schematic, so sixteen pixels' operating point converges at ss_cold.
     - lines and vgf_buffer benches as under R10 (the vgf buffer's load is
       one pixel counted sixteen times, failure note 49); ``make
       array-transient`` (doc/array_transient.md, 0.071 % at tt on
       11592ba); ``make array-powerup`` (doc/array_powerup.md, 400 us at tt
       on 11592ba); powerup16 bench (sixteen pixels in step, 1 us ramp),
       rows array_powerup_settle and array_powerup_gain at every corner;
       ``make crossings`` (doc/crossings.md on 11592ba, every row met at
       every crossing, the unbonded pixel at ss, 3.0 V, 0 C included).
   * - R15
     - The phase margin folds the crossover phase into (-360, 0], so loops
       unstable beyond a full turn read +163 and +91.5 degrees.
     - serious
     - The margin comes from the unwrapped phase at every crossover, and a
       loop whose phase passes -180 degrees (mod 360) while its gain is
       above one is refused as unstable.
     - tests/test_measure.py (two-pole loops with known margins, the two
       loops of the finding and a third with two right-half-plane poles,
       a whole turn above unity gain, a conditionally stable loop, turns
       below unity gain, the worse of two crossovers in both orders,
       garbled sweeps).
   * - minor
     - The isolation pmos on each pixel's vgf tap is about 41 kohm at tt,
       not 100 kohm.
     - minor
     - Comments and notes give the measured value.
     - ``make isolation`` on commit 68c084a: 41.2, 54.1, 42.5 and 33.2 kohm at tt, ss_cold,
       ss_hot and ff_hot.
   * - minor
     - The shaper op-amps' input pairs are drawn in separate rows.
     - minor
     - Not changed. Their offset moves the baseline, which every bench
       subtracts; the idle output's level is not a row.
     - none
   * - minor
     - No run shows the shared lines with the pixels at 1 nA.
     - minor
     - None needed.
     - lines bench at 50 pA and 1 nA, every corner.
   * - minor
     - CI takes 219 CPU-minutes, past the 180 that a 2-core machine allows.
     - minor
     - The power-up bench steps up to 1 us and the undershoot bench up to
       100 ns, with the same figures.
     - the CPU time that ``bash .ci/run`` prints: 254.8 CPU-minutes and
       37.2 minutes on 8 cores on a clean clone of commit 4711c61, and
       269.3 CPU-minutes and 39.9 minutes on b1b2df2 with the same figures,
       so the aim is not met. The largest users are the model bench (about 10
       minutes a corner, run again for its planted fault), the power-up at
       a 10 ms ramp (about 5 minutes a corner), and the undershoot and
       linearity benches. KLU halved most transient benches (failure note
       46), and the vgf buffer bench fell from about 45 CPU-minutes to one,
       while the lines bench, back on Sparse, rose from 5 to 17 (failure
       note 49; times from the run folders' file dates).

Review of the quiet lines
=========================

With the quiet-lines rows met, the array was read at the rest of its range:
the top of the leakage range, the other peaking-time codes, and sixteen
pixels on the lines at power-up and under ripple. Each array row's bench
turned out narrower than the case that its row names. The findings follow.
The covering runs are the sign-off of signoff/telcharge.toml in
``bash .ci/run`` on a clean clone of commit 3f5d863 of 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R16
     - The crosstalk, overload and three-of-four rows ran at 50 pA alone.
       At 1 nA three of four read 0.754 % at tt and the overload 431 e-
       (573 e- at ss_cold), because each idle pixel's Mf has about twenty
       times the transconductance and follows vgf's kick that much more.
     - serious
     - About 120 pF of nmos gate on vgf beside its 21 pF of MIM, and the
       vgf buffer's tail at eight units (20 uA), so the line holds the
       kick small and still follows its replica at start-up (failure note
       53). The overload bench injects 150000 e- from each corner's own
       Cinj, read by an ac analysis, and refuses a run whose charge is more
       than 1 % off (note 52).
     - crosstalk, overload and simultaneous rows at 50 pA and 1 nA, every
       corner: met at every corner and both leakages, crosstalk 0.059 to 0.086 %, overload 69 to 114 e- and three of four 0.177 to 0.255 %.
   * - R17
     - The start-up row loaded the bias cell with one channel's gates and
       no local filters. With sixteen pixels it took 207 us at tt.
     - serious
     - The start-up bench runs one pixel with fifteen more in step, since
       lumped gate loads missed the pixels' own CSA start (note 54). The
       start-up injection holds longer, the vref source runs at four times
       its current, and a ramp detector in the filter block holds the
       tail-gate bypass while vdd rises (notes 55 and 57).
     - startup and startup_slow rows, 1 us, 1 ms, 10 ms and 100 ms ramps,
       every corner: 112.7, 136.0, 134.9 and 94.6 us after a 1 us ramp at tt, ss_cold, ss_hot and ff_hot, at most 47.6 us after a 1 ms ramp and 0 us after the 10 ms and 100 ms ramps. The 1 us ramp misses 100 us at three
       corners, and the row stands on the pending list.
   * - R18
     - The supply-rejection row ran a lone channel in the 2 us code. Sixteen
       pixels give 0.079 to 0.097 V/V, and the 1 us code 0.165 V/V at tt.
     - serious
     - The ripple bench runs sixteen pixels in step. Reading each line's
       share on a probe pixel showed that the pole-zero amplifier adds at
       most 0.009 V/V of its own, and that with every shared line ideal
       the drawn CSA output still follows vdd by 0.028 V/V at 1 MHz, which
       leaves the 1 us code at 0.124 V/V (note 50). Larger line
       capacitors moved the worst corner the wrong way or slowed the
       start-up (note 51), so none was kept.
     - supply_rejection row (2 us code, every corner), supply_rejection_1us
       and supply_rejection_6us rows (tt): 0.080 to 0.098 V/V in the 2 us code, 0.166 V/V in the 1 us code and 0.045 V/V in the 6 us code. The 1 us row stands on
       the pending list until the CSA core is redrawn.
   * - R19
     - A loop of the wrong sign passed: the CSA loop negated reads a
       266.7 degree margin.
     - serious
     - A loop whose phase starts above 0 degrees, or crosses unity above
       0 degrees, is refused as of the wrong sign.
     - tests/test_measure.py (the CSA loop recorded from the sign-off's
       stability run at tt on 56c6348 in tests/cases/loop_csa_tt.txt, as
       recorded and negated; 1e3/((1+s/(2 pi 3 Hz))(1+s/(2 pi 10 MHz)))
       from 10 Hz, as is and negated; a loop that turns above 0 degrees
       by its crossover).
   * - minor
     - The overload bench's fixed step gave 133,000 to 163,000 e-.
     - minor
     - Fixed with R16.
     - overload row, every corner.
   * - minor
     - The 1 us code's full-scale error compared full scale at 1 nA with
       20000 e- at 50 pA.
     - minor
     - The modes bench runs 20000 e- at 1 nA in the 1 us code as the
       reference.
     - modes bench at tt: full scale reads 0.75 % above 20000 e-, both
       at 1 nA.
   * - minor
     - The two local 1 Mohm filters do not fit the 3,000 um2 of lines, and
       the shared blocks have no budget line.
     - minor
     - The README's area table gives the local filters at the core's
       resistor pitch and each pixel's share of the bias and filter
       blocks (``python3 tools/block_area.py``).
     - none; the pixel is over its pitch and the core's compaction is
       pending.
   * - minor
     - README and datasheet did not say which case each array row runs.
     - minor
     - Both say it for each row.
     - none
   * - minor
     - benches/instep16.inc had no banner, and spice/filter.spice and
       spice/opamp.spice carried design history in device comments.
     - minor
     - Banner added; the history moved to the failure notes.
     - none
   * - minor
     - At 50 pA the linearity benches' rising event train understates the
       INL of single events.
     - minor
     - The datasheet names the train beside its INL figures and says so.
     - none
