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
       100 kohm PMOS. vref's filter capacitor is 62 pF and vbn and vbp carry
       20 pF each in the bias cell.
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
     - array bench (sixteen idle pixels and a lone channel, ``make array``),
       vref drop at most 1 mV and output shift at most 2 mV, run with the
       core from its schematic at tt, ss_cold and ff_hot; too slow on the
       extracted cells for the sign-off, so both rows, the vgf buffer's
       margin with sixteen loads, the power-up with the array's load and
       the sixteen-pixel transient are on the pending list.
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
