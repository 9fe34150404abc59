Design review
=============

The plan was reviewed before any design work, by reviewers who had no part in it and who worked from the specification and the plan alone. They worked concrete cases by hand from the kit's model files and timing tables, and nothing was simulated in the review. A second reading of the plan added case R11. The table keeps each failing case, its severity, the fix or the reason for none, and the test or run that covers it. Figures in the last column of this first table are the first cut's, on the schematic, from the CI run of commit 1d20a40. Several of them have since moved; the second table and the README's results table give the present figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - The offset budget left out the OTA's mirrors. A mirror fast enough for the phase margin adds 1.6 to 1.75 mV at the input, and the total reached 0.63 to 0.74 uA.
     - blocks the specification
     - Every mirror and the finite-gain term are budgeted. The OTA is a folded cascode at about 100 uA with one signal mirror at 0.3 V of overdrive (pole 40 MHz or more), with a 20 pF integrator.
     - shoal_blocks rows dcr_offset (30 samples at tt, 3.12 mV at 3 sigma against 3.75 mV) and dcr_mirror_pole (40.3 MHz at ss_hot). shoal_rx offset row, 30 samples at every corner (0.48 uA at ff_hot).
   * - R2
     - sky130_fd_sc_hd__inv_4 into 50 fF rises slower than it falls, which takes 1.5% of duty at tt and about 3.5% at ss_cold.
     - blocks the specification at ss_cold
     - The last d2s stage is sized so that its own rise-fall imbalance equals the kit inverter's at its load. Each clk edge passes through one rise and one fall.
     - shoal_blocks rows d2s_duty and d2s_skew at every corner and both swings (49.24 to 50.50%, -25 to +33 ps). shoal_rx duty row at ss_cold (50.63 to 51.66%).
   * - R3
     - d2s lies outside the loop, and its pair, load mirror and fixed offset against the inverter threshold came to 0.47 uA at tt and 0.55 uA at ff_cold.
     - blocks the specification
     - d2s runs near 0.8 mA with a 24 um2 pair and 4 um wide poly loads, and its fixed offset is budgeted apart.
     - shoal_blocks row d2s_offset (30 samples at tt, 4.28 mV at 3 sigma against 4.5 mV). The offset testbench prints the d2s share of every sample.
   * - R4
     - With the loop closed, 1/(1+T) peaks by 1.5 to 2.4 dB near 10 MHz, and peaking taken over the whole sweep fails the 1 dB row on a flat TIA.
     - blocks the specification (a false failure)
     - Transimpedance is read at 100 MHz, bandwidth at the first -3 dB crossing above it, and peaking from 100 MHz to 10 GHz. The loop's bump is printed apart as loop_bump_db.
     - tests/test_measure.py, a 1.5 dB bump at 10 MHz and 0.5 dB at 700 MHz reads 0.5 dB. tia_ac at tt reads 0.08 dB of peaking with a loop bump of 1.37 to 1.82 dB.
   * - R5
     - With fixed bias and poly loads, Z follows about R cubed and spans 2.2 to 2.9 times over corners, and at 42.5 uA the post-amplifier leaves its linear range.
     - blocks the specification at the low-Z corner
     - Degenerated pairs make half of each stage's gain a resistor ratio and keep 0.83 of the gain at the ends of the swing at tt. Z still spans 10.4 to 20.7 kOhm over corners, and the slow corners compress. Open, listed in signoff/pending.
     - shoal_blocks row pa_linearity at every corner (0.44 at ss_cold). The photocurrent step under light is one of the runs outside CI, listed as pending.
   * - R6
     - No fast-hot corner was in CI, and the offset over the lowest Z came to 0.61 to 0.72 uA there.
     - blocks the specification at that crossing
     - ff_hot (ff, 1.62 V, 100 C, passives low) is a corner of every row.
     - shoal_rx offset row at ff_hot, 0.48 uA at 3 sigma.
   * - R7
     - The loop's unity gain follows 1/(R C) and the sink's own 1/gm, a spread of 2.1 to 2.2 times, which put the fast extreme at 5.5 MHz.
     - costs margin
     - The spread is budgeted at 2.2 times, with tt near 3.2 MHz at 10.6 uA.
     - shoal_rx loop_ugf row at every corner and both photocurrents, 2.41 to 5.56 MHz (3.55 MHz at tt and 10.6 uA).
   * - R8
     - vctl starts at 0 V and ramps at about 2.5 V/us, so settling took 350 to 620 ns, and the same dead zone returns after every loss of light.
     - blocks the specification at the unity-gain floor
     - A self-biased floor holds vctl just under the sink's turn-on, and a start-up path sets the OTA's bias within about 50 ns.
     - shoal_rx startup row, 253 ns at tt and 402 ns at ss_hot for 10.6 uA (485 ns at ss_hot for 42.5 uA). shoal_blocks row dcr_floor_startup, 221 ns at ss_hot. The loss of light is one of the runs outside CI, listed as pending.
   * - R9
     - At ss_cold the degenerated sink needs 1.19 to 1.33 V of vctl, above the planned window and above a cascoded OTA's output range.
     - costs margin
     - An lvt sink with 5.9 kOhm of degeneration needs 1.02 V at ss_cold and 42.5 uA. The OTA range is checked at both ends of the window. Both ends are still short of 0.1 V of spare at some corners. Open, listed in signoff/pending.
     - shoal_blocks rows dcr_headroom (0.149 V at ss_cold, 0.097 V at ss_hot) and dcr_footroom (0.004 to 0.091 V).
   * - R10
     - The inverter's own capacitance already damps the TIA, so a positive Cf for Q of 0.6 to 0.7 could not be found, and the budget's Z was misstated.
     - cosmetic
     - The sizing script counts Cgd in the feedback capacitance. In the kit Cgd is only about 1.4 fF, and the photodiode charging through Rf and Ro does the damping. A 30 fF MIM at each inverter output makes the loop under-damped, and the script then chooses Cf (22.2 fF) for Q of 0.707 at ss_hot. Z is stated once, as about 15 kOhm.
     - tests/test_sizing.py against hand-solved cases in tests/cases/. shoal_rx peaking row at every corner, 0.16 dB or less.
   * - R11
     - The model_bandwidth row has only a maximum of 10%. A signed error would read -30 for a model at 700 MHz against 1000 MHz extracted and pass.
     - blocks the specification (a false pass)
     - bw_error_pct is the magnitude of the relative error (shoal.measure.bandwidth_error_pct). The model testbench that prints it is not built yet.
     - tests/test_measure.py, 700 against 1000 MHz and 1300 against 1000 MHz both read 30. The model_bandwidth row stays on signoff/pending until the model exists.

The reviewers also recorded what held: the loop's sign, the absence of latch-up at start-up or overload, the sink's headroom, noise near 0.2 uA at ss_hot (0.166 uA in the noise testbench), power near 6.5 mW at tt (4.24 mW in the duty testbench), and the CPU time of a whole run.

Review of the first cut
-----------------------

The first cut was then read as a design review reads one: its netlists, the signoff tables of a clean-clone CI run, and the waveforms of the duty testbench with vctl, slice and in saved at tt and ss_hot. A second reader took the operating point of every device at all five corners and reran block testbenches in a scratch copy (V4 to V8). Every case was seen on the schematic.

Figures in the last column come from two runs of the present design: ``signoff run signoff/shoal_rx.toml`` at commit 5ce0312, with tia_pair and pa1 simulated from their extracted layouts (capacitance only) and pa2, dcr and d2s from the schematic, and ``signoff run signoff/shoal_blocks.toml`` at commit cd41d80, every cell from the schematic. The crossings are those of ``make crossings`` at commit 5ce0312 (the document Crossings). The design's netlists are the same in all three.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - V1
     - Acquisition is slew-bound. At ss_hot and 42.5 uA vctl climbed at about 1.7 V/us, the folded cascode's limit of about 25 uA into 20 pF, and settle_ns was 485 against 500. Recovery after darkness and after a step in light took 210 to 230 ns.
     - costs margin
     - A slew-boost pair behind a further 100 kOhm and 20 fF adds ten times its excess current into or out of vctl past 77 to 101 mV of averaged error and is off at lock. A floor that compares a 4 times copy of the sink with 2 uA holds vctl at the sink's turn-on from power-up and leaks nothing above it. loop_pm and loop_ugf stay where they were.
     - shoal_rx row startup_target (400 ns) at every corner and both photocurrents: 149 to 306 ns (ff_hot, 10.6 uA). startup_mismatch: 198 to 370 ns over 60 samples. shoal_blocks rows dcr_boost_deadzone (77.0 mV at ff_cold) and dcr_boost_ripple (10.2 mV). Crossings: start-up 358 ns at worst (ss_hot_plow). Over the five corners and the five crossings, recovery after darkness takes 106 to 250 ns and after the step 82 to 122 ns; both are shorter than five time constants of the loop's unity gain at the same corner and light, except after darkness at ff_cold_phigh and 42.5 uA (150 ns against 141 ns).
   * - V2
     - Duty and start-up were never simulated with mismatch.
     - hides a failure mode
     - Rows of the project's own, 30 fixed-seed samples at ss_hot and ff_hot, 10.6 uA, every sample judged against the specification's limits.
     - shoal_rx rows duty_mismatch (48.13 to 51.70%, ff_hot) and startup_mismatch (370 ns worst, ff_hot).
   * - V3
     - Z spans 10.4 to 20.7 kOhm over corners. The post-amplifier compresses at the slow corners, and d2s dominates the offset at ff_hot.
     - costs margin; misses the offset stretch
     - Not repaired here. Post-amplifier gains that follow their own resistors would keep Z within about 1.3 times; no locked row fails on it. Listed in signoff/pending.
     - shoal_blocks row pa_linearity: 0.58 (ss_cold) and 0.64 (ss_hot) against 0.8, Z 10.5 to 21.0 kOhm. shoal_rx stretch row offset_stretch: 0.343 uA at 3 sigma (ff_hot) against 0.3. Crossings: pa_linearity 0.59 and 0.61 with high passives.
   * - V4
     - pa1's tail sources were in triode at four of five corners (0.100 V at ss_cold against 0.166 V of vdsat).
     - costs margin
     - Tails and their reference 8 times wider (w=160, nf=16), near weak inversion. pa_linearity prints tail voltage less vdsat at both ends of the largest swing.
     - shoal_blocks pa_linearity: tail margin -0.017 to +0.033 V at ss_cold, 0.001 to 0.057 V at ss_hot, 0.07 V or more elsewhere. The end of the swing at ss_cold still touches the triode edge, because Z is highest there (V3).
   * - V5
     - The dcr and d2s block testbenches set their input level at vdd - 0.55 V, not at the receiver's level, and d2s_skew was driven by ideal 3 kOhm sources.
     - costs margin
     - dcr's testbenches are driven from tia_pair, pa1 and pa2; d2s's from pa2 at the receiver's level and loaded by dcr. d2s was rebuilt for the real level (4 um reference, cascoded pair, symmetric second stage).
     - shoal_blocks rows at every corner: dcr_offset 3.63 mV and d2s_offset 3.66 mV at 3 sigma (tt), d2s_duty 49.43 to 50.58%, d2s_skew -22 to +23 ps.
   * - V6
     - The footroom miss came from the OTA's degenerated NMOS output mirror leaving saturation, not from the floor's follower.
     - costs margin
     - The mirror has no degeneration (w=5, l=4), and the follower is gone (V1's comparing floor).
     - shoal_blocks rows dcr_footroom (0.123 V at ff_hot), dcr_headroom (0.113 V at ss_hot), dcr_mirror_pole (39.5 MHz), dcr_offset. Crossings: footroom 0.083 V at ff_hot_phigh, listed in signoff/pending.
   * - V7
     - The floor's source carried 0.61 to 0.78 uA, not the 2 uA of its comment.
     - cosmetic, costs start-up margin
     - The floor was rebuilt (V1), with its 2 uA source on the OTA's top-source bias.
     - shoal_blocks row dcr_floor_startup: 106 to 195 ns (ss_cold) against 300.
   * - V8
     - The kit inverter's netlist carries no junction areas and clk had no wire load, so d2s cancelled the skew of a lighter inverter.
     - cosmetic
     - rx_core puts an estimated 7 fF (drain junctions and wire) on clk and 4 fF on slice, and d2s_skew carries the same loads.
     - shoal_rx duty row at every corner: 48.78 (ss_cold, 42.5 uA) to 50.29%.

Review of the dcr change
------------------------

The slew boost and the comparing floor change the loop's architecture, so the changed dcr was read before it was committed by one reviewer who had the specification and the changed plan. The reviewer simulated the changed cell in a scratch copy.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - A1
     - The boost's reference sources share the top-source bias gp, which the start-up kick holds low for about the first 100 ns. The references then hold both boost outputs off, so the boost starts late at 10.6 uA (the reviewer's stand-in: 384 ns at ss_hot against 332 ns with the references on a bias of their own).
     - costs margin
     - No fix. The receiver settles inside the 400 ns target at every corner and in every mismatch sample, and a separate bias would add a start-up path of its own.
     - shoal_rx startup_target: 294 ns at ss_hot, 10.6 uA; startup_mismatch: 362 ns at ss_hot and 370 ns at ff_hot, the worst of 30 samples each.

The reviewer also recorded what held: no boost current at lock (also at ff, 1.98 V and 100 C), leakage into vctl under 1 nA, a floor that starts at every corner, no overshoot or limit cycle of vctl, an RC average pole of 29 to 41 MHz, 192.6 uA in dcr, and a dcr share of 0.247 uA at 3 sigma in the receiver's offset.

Review of the drawn core and the model
--------------------------------------

The second landing (tia_pair and pa1 drawn, the model, the datasheet) was read the same way, in scratch copies: every device's operating point in the closed-loop duty testbench at the five corners and both photocurrents with the drawn cells extracted, the model and the transistor receiver under the same seeded input noise, and the layout script, its GDS and the extracted netlists. W9 to W13 concern drawing for integration, which comes with the macro and is listed in signoff/pending.

Figures in the last column come from ``signoff run`` of signoff/shoal_rx.toml (tia_pair and pa1 extracted, pa2, dcr and d2s from their schematics) and signoff/shoal_blocks.toml (every cell from its schematic) in ``make test`` at commit 04efc04.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - W1
     - The decision was slow. From the input to pap - pan the receiver fell 3 dB near 96 MHz, because pa2's 3.4 kOhm loads drove d2s's gates. Duty moved 7.5 to 9% per uA of offset and rising-edge jitter was 13.3 to 14.5 ps rms at 10.6 uA.
     - blocks the specification at its offset limit
     - pa2 runs about 1.2 mA a side into 480 Ohm through a 24 um standard-Vt pair, and pa1 drives it from 1.9 kOhm at about 220 uA a side. Both stages take their tail currents from constant-gm biases, so their gains are resistor ratios. No follower stands between pa2 and d2s (M5).
     - shoal_rx rows chain_bandwidth (696 MHz at ss_hot, worst, to 1140 MHz at ff_cold), duty_per_offset (1.65% per uA at ss_hot and 10.6 uA, worst) and jitter (5.41 ps at tt and 7.08 ps at ss_hot).
   * - W2
     - d2s's first stage left saturation at the largest swing, so the skew from the pap - pan crossing to clk moved with the light by up to 20 ps.
     - costs margin
     - The first stage's loads carry their whole 0.29 mA tail in 0.63 V or less, with wider and longer cascodes (100/0.18). A second resistive stage before the mirror stage restores the gain, and the last stage is one finger of the kit inverter.
     - shoal_blocks rows d2s_pair_saturation and d2s_cascode_saturation at three swings (the pair 0.041 V at ss_cold and the cascodes 0.158 V at ss_hot, both at the 1.25 V swing). shoal_rx rows skew and skew_spread (-9.9 to -1.7 ps, and 6.4 ps of spread at ss_hot, worst).
   * - W3
     - pa1's and pa2's tails touched the triode edge at the slow corners, the loop's null sat 1.37 to 1.59 uA below the mean light at 42.5 uA, and Z spanned 2 times.
     - costs margin
     - pa1's tails are at l=0.35 with vdsat near 0.05 V, and its constant-gm bias carries the least current at the cold corners; pa2's tails are 400 um wide. Neither reaches 50 mV: pa1's tail sits at the TIA's trip point less the pair's gate-source voltage, and pa2 pairs wide enough for it load pa1 under its own bandwidth row. Three attempts at each are recorded, and both rows stay unmet. Z spans 1.46 times, which the TIA's own 1.34 times bounds, so the 1.3 times of the budget is out of reach without a trim. The sink's shortfall at 42.5 uA is 0.70 to 1.75 uA (ss_cold), no smaller than the review found; no run has separated its cause. Duty at 42.5 uA lies at 50.15 to 50.50%, ss_cold the furthest from 50%.
     - shoal_blocks rows pa1_tail_margin and pa2_tail_margin (pa1 0.011 V at ss_cold and pa2 0.037 V at ff_hot, both missed against 50 mV, listed in signoff/pending with their attempts in doc/attempts), pa_linearity (0.807 at ss_cold, met). shoal_blocks row transimpedance_window, from pa_linearity's DC sweep, out of reach (11.29 to 16.50 kOhm, 1.46 times). The duty testbench prints sink_shortfall_ua. The offset stretch row (0.3 uA, gates nothing) stands at 0.482 uA at ff_hot, 10.6 uA, d2s's share 0.353 uA and the loop's 0.227 uA at 3 sigma.
   * - W4
     - The floor leaks 20 to 25 nA into vctl at lock, where the record said none.
     - cosmetic
     - The record is corrected in dcr's netlist. The leak is about 4 nA at the input.
     - The duty testbench prints floor_current_na (20 to 27 nA).
   * - W5
     - The model's input noise was one rms figure spread over 1 GHz, 0.62 times too weak at the output.
     - false figure
     - The seeded source follows the input-referred spectrum of .noise (onoise over the gain to pap - pan) to 5 GHz.
     - shoal_rx row model_noise (2.4% at ff_cold, worst).
   * - W6
     - The model's single-pole post-amplifier turned noise into 1.34 to 1.42 times the transistors' jitter.
     - false figure
     - The post-amplifier is the tanh limit followed by a fitted zero and up to three poles, and the model's d2s is three short lags. Its decision range V_cmp is fitted to d2s's first stage and its last lag tau_f to clk's fall, both from d2s's block testbenches.
     - shoal_rx row model_jitter at tt (5.85 ps against 5.41 ps, 8.0%).
   * - W7
     - Paths to a false pass: the mean duty of three powers, the fit written before the checks, a sweep that went on after a failed corner, and fits that returned their search bound.
     - false pass
     - Duty is printed for each power, the fit is written last, ``make model-sweep`` stops at a failed corner and fails on a missed point, and every search raises at its bound.
     - tests/test_fit.py, tests/test_model_bench.py, tests/test_model_sweep.py.
   * - W8
     - The model's bandwidth row saw only the TIA.
     - costs the model's worth
     - The model's bandwidth from the input to pap - pan, loop open, is compared with the chain testbench's.
     - shoal_rx row model_chain_bandwidth (1.7% at tt, worst).
   * - W9
     - tia_pair's vdd and vss are 0.41 um met1 rails that carry 1.48 mA at ff and 1.98 V, 3.6 mA/um fed from one end.
     - blocks integration
     - Rails or met2 straps sized for the current at 100 C. Open: it belongs to drawing every block for integration, after the modes.
     - signoff/pending, row macro.
   * - W10
     - Neither drawn cell has a boundary or pin shapes, so no LEF can be made; pa1's pins sit inside the cell, and the route from tia and ref crosses pa1's outputs.
     - blocks integration
     - A boundary, edge pins, supply straps and a LEF for each drawn cell. Open, for the same reason. pa1 was redrawn for its new schematic at the standard of its first drawing, pins inside.
     - signoff/pending, row macro.
   * - W11
     - The photodiode input runs between other straps and crosses six risers; extraction costs 8% of the TIA's bandwidth.
     - costs margin
     - Grounded shields beside and over in. Open, for the same reason.
     - signoff/pending, row macro.
   * - W12
     - One dummy at each end of the ABBA rows leaves the TIA's fingers nearer the diffusion ends than the replica's, about 2.3 mV of trip-point difference at tt.
     - costs margin
     - Three dummies at each end, or two with ABBAABBA. Open, for the same reason.
     - signoff/pending, row macro.
   * - W13
     - No guard rings, substrate taps far from the Rf array, and no fill-blocking shapes over in.
     - costs margin at integration
     - Guard rings, fill blocks and Magic's antenna check on each drawn cell. Open, for the same reason.
     - signoff/pending, row macro.

Review of the plan for the decision path and the modes
------------------------------------------------------

Before the decision path was changed, the changed plan (its budget rows, the modes and their faults) was read by hand from the kit's models and the clock-gating cell's Liberty. Nothing was simulated. The modes are not built yet, so their cases stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - M1
     - Pulling every mirror gate to vss in power-down turns the PMOS mirrors fully on, leaves some nodes floating, and counts the photodiode's current as the receiver's.
     - blocks the power-down mode
     - Every node gets a defined power-down state, and the row measures the receiver's own current with a photodiode junction in the testbench.
     - with the modes (signoff/pending)
   * - M2
     - An asynchronous pd or clear cuts clk_q's last pulse, and noise toggles clk when the modulation stops under light.
     - blocks the qualified clock
     - pd first clears clk_ok and the analog goes down after two falling clk edges or a time-out, and d2s gets about 1 uA of symmetric hysteresis.
     - with the modes (signoff/pending)
   * - M3
     - Thresholds in volts at pap - pan move with Z.
     - blocks the sig row
     - The detector's threshold is an input-referred current through a copy of the gain path.
     - with the modes (signoff/pending)
   * - M4
     - The decision-path targets disagreed with each other and the jitter target could not be met at 400 MHz.
     - costs margin
     - 550 MHz or more at every corner, 2.5% per uA or less, and 8.5 ps or less at tt and ss_hot.
     - shoal_rx rows chain_bandwidth, duty_per_offset and jitter (W1).
   * - M5
     - A source-follower pair between pa2 and d2s has no headroom at ss_hot.
     - blocks the specification at ss_hot if chosen
     - No follower. pa2 drives d2s and dcr directly.
     - shoal_rx row chain_bandwidth at ss_hot.

The review of the drawn core also recorded what held: the boost is off at lock, the kick releases by 50 to 75 ns, vctl has no second equilibrium, the drawn cells' parasitics cost little duty, and Magic's antenna check found nothing on the drawn core.

Found at the crossings
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - X1
     - Offset 0.754 uA at 3 sigma at ss_cold_plow, because d2s's gains fell with the low poly.
     - blocks the specification at a crossing
     - d2s's first two stages take vgs over a poly resistor.
     - crossings_rx row offset_crossings (0.485 uA).
