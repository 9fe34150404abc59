Design review
=============

The plan was reviewed before any design work, by reviewers who had no part in it and who worked from the specification and the plan alone. They worked concrete cases by hand from the kit's model files and timing tables, and nothing was simulated in the review. A second reading of the plan added case R11. The table keeps each failing case, its severity, the fix or the reason for none, and the test or run that covers it. Figures in the last column come from the schematic, in the run of ``signoff run`` that the README's results table names, unless another run is named.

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
