Design review
=============

The plan was reviewed before design by reviewers who had no part in it and got only the requirements and the plan. They worked cases by hand from the kit's model cards and ran no simulation. A second reading of the plan and the specification added three cases (S1 to S3). The plan was fixed for each fault below, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The comparator clocked by clk AND busy fires on the rising edge, 150 ps after the DAC moves, and decides on the previous code. At +20 mV untrimmed the search ends at code 48 with -37.6 mV.
     - serious
     - The comparator clock is busy AND NOT clk, so it evaluates in the low half-cycle. The gate is formed before the clock shifter (see S2). The clock phase changed again later, as the review of the comparator clock phase below describes.
     - whole bench, offset row over mismatch at three corners. The logic bench case with a late comparator is not built yet.
   * - R2
     - ngspice's bridge and d_cosim defaults add 2.65 ns to a 2 ns cycle, so every bit is decided one trial late and the shifters see 1.0 V.
     - serious
     - The benches set adc_bridge delays to 1 ps with thresholds at vdd_logic/2, the d_cosim output delay to 50 ps and dac_bridge edges to 50 ps at vdd_logic.
     - whole bench prints the final code beside both offsets, offset and cal_cycles rows.
   * - R3
     - The match is a resonant step-up of 8 to 13 dB, so at -22 dBm the buffer input reaches 90 to 170 mV and an undegenerated buffer pair compresses by 1.7 to 6 dB.
     - serious
     - The buffer pair is degenerated with rppd, so its gain is a resistor ratio.
     - compression bench prints the buffer input amplitude beside delta_db, compression row.
   * - R4
     - The DAC LSB carries the buffer gain, which moved 1 dB over corners, so the reach above the reset code fell to 99.5 mV. The bench also measured from mid-scale.
     - serious
     - The buffer gain is an rppd ratio and the unit current comes from the flat reference through rppd. Reach is measured from code 32, so the LSB must lie between 3.23 and 4.0 mV.
     - dac bench at three corners, dac_span_up, dac_span_down and dac_lsb rows.
   * - R5
     - VBE was taken as 1.0 V at -20 C where the model gives 0.92 V, and the DAC share and IF swing add 0.08 V of load drop, so the I quad's least VCE falls to 0.45 to 0.50 V at slow.
     - serious
     - Load drop at most 0.15 V with the DAC at full scale, I bases at VCC - 0.05 V, every level recomputed with the model's VBE.
     - headroom bench at DAC code 0, vce_min and vce_max rows. The 3.135 V, 85 C crossing is not run yet.
   * - R6
     - The tail sat at 0.5 V DC, and a low-density reference diode plus the ripple at twice the LO push vce_min under the limit.
     - serious
     - Degeneration between the RF emitters with one tail per side, and the RF base level from a replica npn fed through the match inductors.
     - headroom bench, vce_min row.
   * - R7
     - A 35 ns whole bench cannot hold power-up, calibration and both windows, and a bias still moving during the search would go unseen.
     - moderate
     - Power-up runs 100 ns with LO and RF off, the LO starts 3 ns before reset release, and the windows sit after the latest allowed done. The printed tail currents were judged by nothing, and at slow they differed by 1.1 to 1.4 % (CI run of commit 06cb419), so power-up now runs 120 ns and the windows follow done.
     - whole bench prints tail_drift_pct, and the project's own tail_settled row holds it at 1 % or less at three corners with five draws (0.16 to 0.22 % at typical, 0.29 to 0.35 % at slow and 0.11 to 0.14 % at fast, printed in the CI run of commit 13c1b07, extracted core); startup row.
   * - R8
     - The gain table booked the match and the core wrongly, so every swing at -22 dBm was a third of the real one.
     - moderate
     - Gain table rebuilt from the kit's input impedance, and the real swings carried into headroom and compression.
     - mixer bench prints the RF base amplitude beside the gain at three corners, gain rows.
   * - R9
     - Each emitter follower sees the buffer load drop, VBE and half the IF swing, 1.5 V at 3.465 V and -20 C.
     - moderate
     - Each follower has a collector resistor, for at most 1.35 V.
     - headroom bench, vce_max row at -20 C.
   * - S1
     - The trim loop was signed off with a 50 ps logic delay that no row holds the real logic to. A routed delay of 0.8 ns leaves 20 mV unsettled when the comparator decides, and a wrong bit is never recovered.
     - serious
     - Each bit gets two clock cycles, so the DAC has 3 ns to settle before the deciding evaluation, and done rises 13 cycles after release. The flow must constrain code, busy and cmp from the loop budget and pass its routed slow-corner delay to d_cosim.
     - whole bench (cal_cycles and offset rows). The flow and its delay are not built yet and stand in the pending list.
   * - S2
     - The comparator clock kept running at the IF frequency after calibration on the supply of the core loads, and its leakage would count as gain.
     - serious
     - The clock shifter rests high while busy is low, so nothing toggles after calibration. The whole bench reads the 500 MHz phasor over the 2 ns from 1.4 ns after done, with RF off, and subtracts it from the gain reading.
     - whole bench prints leakage_mv beside gain_db, and the project's own clock_leakage row holds it under 1 mV at three corners.
   * - S3
     - The start-up row passed a bias that settles at a third of its current, because it compared the currents only with themselves at 2 us.
     - serious
     - The startup bench prints settle_ns only when the tail and DAC reference currents at 2 us are within 5% of the fully started state at that corner.
     - startup bench, startup row. With the start-up injector removed the bench printed 375 ns, so the row fails.

Review of the first cut
-----------------------

The first cut was run outside the project at corners and crossings that the locked corners do not pair, with the project's own benches. Each case below is mended at its cause, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The mixer gain fell to 1.9 dB at sf, 3.135 V, 85 C with res and hbt wcs, and to 2.0 dB at ss, 3.3 V, 85 C with hbt wcs, against 6 dB. The tail reference ran at 7.5 times lower density than the tails, so its delta-VBE cut the tail current by up to a quarter when hot.
     - serious
     - The tails copy a PTAT current through a reference at their own density, whose collector a cascode from bias_rf holds at the tails' level. The IF buffer has a PTAT tail and 44 ohm emitter resistors, for a gain near 4.
     - mixer bench, the project's own gain_slow_hot row at slow and 85 C, in both configurations (6.55 dB on the extracted core in the CI run of commit 1ab7232, and 6.74 dB before the I row pull). The crossings are in the crossings record.
   * - C2
     - At tt, 3.135 V, 85 C with the wcs HBT the mixer bench stopped at 70 ns on the diode npn in the RF follower's collector, whose temperature limiting received NaN. The headroom bench stopped on the same device at 3.465 V and 85 C.
     - serious
     - The diode npn is replaced by a 3 kohm collector resistor, and a flat 0.4 mA NMOS sink sets the follower's current. The bench still stopped on the step into the LO start with gear, on whichever npn was checked first, so the mixer and headroom decks use trapezoidal steps. Every deck with the LO now also puts a breakpoint at the LO and RF starts, and with it every crossing runs through the LO start.
     - mixer bench at fast and 3.135 V (the project's own gain_fast_low row, 13.24 dB in the CI run of commit 1ab7232), headroom bench at 3.135 V and 85 C (vce_min_hot row) and at 3.465 V and 85 C (vce_max row). make crossings runs the tt case.
   * - C3
     - The DAC LSB reached 4.03 mV at fs, 3.465 V, -20 C with bcs res and hbt, against at most 4.0, and 3.32 mV at sf hot, close to the 3.23 mV floor.
     - moderate
     - The DAC reference is two thirds flat and one third PTAT, and the unit is 4.9 uA, which puts the LSB at 3.61 mV at typical.
     - dac bench at three corners (dac_lsb row, 3.32 to 3.84 mV in the CI run of commit 1ab7232) and at the crossings in make crossings (3.26 to 3.84 mV on commit 1b971ed).
   * - C4
     - vce_min was 0.476 V at tt and 0.457 V at ff against 0.5 V at 3.135 V and -20 C, with the tail current 13 to 29 % high when cold.
     - serious
     - The PTAT tail carries less current when cold, and the Q row moved from 0.38 to 0.41 of the way up from the RF level. The second attempt is recorded.
     - headroom bench, vce_min row at 3.135 V and -20 C (0.520 V or more) and the project's own vce_min_hot row at 3.135 V and 85 C (0.508 V or more), at three corners in the CI run of commit 1ab7232. The hot row needed a second attempt, an I row pulled down by a steep current when hot (reviewed below). Both attempts of each row are recorded.
   * - C5
     - The whole bench cost 1420 to 1650 CPU seconds a run and CI took 83 to 93 minutes on 8 cores. The 61 GHz LO sets the step, and the XSPICE devices cut trtol from 7 to 1 for the whole circuit.
     - serious
     - The whole bench uses trapezoidal steps with xtrtol 7, ends 5.5 ns earlier with windows that follow done and the gain read over two IF periods, and each DAC bit is one multi-finger device.
     - the CPU time table of the design notes. The whole bench takes 564 to 636 s at typical in the CI run of commit 13c1b07 with 8 runs side by side (516 to 530 s on the faster machine of commit 1ab7232), over the 6 minute aim, and .ci/run takes 40.5 minutes. A search at trtol 70 met the aim but read the offset of a mismatch draw 16 mV wrong, so it was taken back. The design notes record what sets the cost (the MOS instances take about 63 % of each iteration, and the charges of the match and core under chgtol set the step) and what a looser charge tolerance costs in accuracy. The aim is not met.
   * - C6
     - At slow the comparator decision reached the logic about 0.1 ns before its sampling edge, under the 0.18 to 0.19 ns setup of the kit's reset flip-flop before any clock tree.
     - serious
     - The comparator clock is NOT (clk AND busy), formed in the shifter's input devices, so the deciding evaluation starts on the rising edge a cycle after the code moves. The preamplifier loads went from 7.5 to 3 kohm so that it settles within that cycle.
     - whole bench prints cmp_setup_ns, 1.18 ns at slow and 1.25 ns at typical (nominal runs, extracted core, CI run of commit 1ab7232), and the project's own cmp_setup row holds it at 0.4 ns or more at three corners. The earliest move of cmp after an edge is 0.56 ns at fast (comparator deck copy, nominal).
   * - C7
     - The two bias loops (tail reference and RF replica) had no stability bench.
     - moderate
     - A command bench opens each loop at its named net in its own copy of the bias netlist and injects by Tian's method in .ac. The loop's sign and static gain come from two operating points, because the self-heating npn gives .ac a wrong low-frequency gain.
     - stability bench, stability row at three corners. It stops at two crossings (pending).
   * - C8
     - The Python files opened with summary docstrings, and three decks repeated their save, wrdata and tail lines.
     - minor
     - The summary docstrings are gone, and the mixer, compression and lo_drive decks source one shared control script.
     - the mixer gain at typical was 8.49572 dB before and after the shared script (first-cut bias, runs outside CI).

Review of the comparator clock phase
------------------------------------

The change makes the comparator clock NOT (clk AND busy), so that the deciding evaluation starts a whole cycle after the code moves. It was read before simulation by a reviewer who had no part in it.

.. list-table::
   :header-rows: 1
   :widths: 45 10 45

   * - Finding
     - Severity
     - Fix or reason for none
   * - The preamplifier's time constant (7.5 kohm with 60 to 78 fF, about 0.5 ns) leaves 1.9 to 2.8 mV of lag error with a 50 ps logic delay, and 3.4 to 5.1 mV with a routed 0.35 ns.
     - moderate
     - The preamplifier loads are 3 kohm, for a time constant of 0.16 ns at slow. A 64 mV code step moved the decision point by about 0.12 mV with the code 50 ps or 350 ps after its edge (comparator deck copy at slow). The routed code clock-to-output is capped at 0.35 ns.
   * - An evaluation that starts just before busy falls at the done edge runs on until about 0.5 ns after it, because the park device is weak against the keeper.
     - minor
     - The park device went from 1 to 16 um and the rest is documented. At fast the last evaluation ends 0.53 ns after busy falls, and at slow busy falls before clk_hv does. cmp is not read after done.
   * - Each device of the stacked pull-down must be at least 32 um wide to keep the edge.
     - minor
     - The stacked pull-down devices are 40 um and 120 um.

Review of the bias and buffer change
------------------------------------

The change gives the core tails a PTAT current through rppd with an equal-density reference, gives the IF buffer a PTAT tail with less emitter degeneration, scales the DAC unit, and replaces the diode npn in the RF follower's collector. It was read before simulation by a reviewer who had no part in it.

.. list-table::
   :header-rows: 1
   :widths: 45 10 45

   * - Finding
     - Severity
     - Fix or reason for none
   * - No rppd or NMOS diode alone fits the RF follower's collector window at every corner.
     - serious
     - A 3 kohm collector resistor with a flat 0.4 mA NMOS sink. A second reading found the follower nearly saturated at 3.135 V and 85 C (VBC -0.04 to +0.11 V), and a 2 kohm resistor was tried. It did not stop the abort at the LO start, which moved to other devices, so the resistor stays and the decks use trapezoidal steps.
   * - Scaling the DAC unit with the buffer gain would put the LSB at 4.17 mV at fs, -20 C with bcs passives. It must be centred near 3.59 mV.
     - moderate
     - The reference is two thirds flat and one third PTAT. A second reading worked the LSB at ff and -20 C to 3.98 mV from operating points, and the dac bench gives 3.88 mV there. Its margin against a mismatch draw of the reference device is not run, because the dac bench has no samples.
   * - The delta-VBE over R current rises only 12.4 % from 27 to 85 C, which leaves an estimated 6.8 dB at sf hot, a thin margin.
     - moderate
     - The tail current is a PTAT copy through an equal-density reference, and the buffer gain near 4 makes up the rest (6.74 dB at slow and 85 C).
   * - The tail reference must keep a VCE near 0.65 V, so that its self-heating matches the tails.
     - minor
     - An npn cascode from bias_rf holds the reference collector at the tails' level, for 0.62 to 0.65 V. A second reading found no saturation of the cascode at either end of the supply and temperature ranges, and no coupling between the two loops that matters.

Review of the row level change
------------------------------

The change pulls the I row down when hot by eight times the difference of a PTAT and a flat current, moves the Q row from 0.41 to 0.415 of the way up from the RF level, and raises bias_rf by about 15 mV through the replica resistor. It was read before simulation by a reviewer who had no part in it, who worked operating points of the bias, LO input, match and core at three corners and three temperatures and 60 MOS mismatch draws at -20 C, and ran no transient.

.. list-table::
   :header-rows: 1
   :widths: 45 10 45

   * - Finding
     - Severity
     - Fix or reason for none
   * - With a 4x sink the I quad at ff, 3.135 V and 85 C reaches only about 0.497 V, because the difference current is 20 uA rather than 25 uA when hot.
     - serious
     - The sink is eight times the difference. The headroom bench gives 0.508 V there (I quad), 0.517 V at typical and 0.547 V at slow.
   * - The PTAT and flat currents cancel near -44 C rather than -20 C, so at -20 C the sink draws 15 uA and lowers the I row by 10 to 12 mV.
     - moderate
     - The flat share went from 5.6 to 5.9 um, which leaves 1 uA of difference at -20 C (operating point at typical, 3.135 V). The comments give the measured currents.
   * - The sink copies the diode at 4.2 to 4.35 times rather than 4, because its drain sits near 2.9 V.
     - minor
     - The comments say so. The sizing was set from the headroom bench, not from the ratio.
   * - Mismatch of the two subtracted currents spreads the sink current by about 20 % (3.1 to 3.3 uA sigma at -20 C), about 2.3 mV sigma on the I row.
     - minor
     - Accepted. The headroom rows have no mismatch samples, so the spread is not run on the bench.
   * - If ptat_gate comes up before sink_gate, the sink could draw about 0.3 mA from bias_i for a moment during start-up. No hazard at DC was found, because the branch loads only the ptat_gate and sink_gate mirrors and draws nothing in the zero state.
     - minor
     - None. The startup bench reads the tail and DAC reference currents at three corners, not bias_i.

Review of the drawn core
------------------------

The landed design was reviewed with its core drawn and extracted, on a clean clone and at corners and mismatch seeds that the project had not run. The findings below were mended at their cause, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The short benches started the LO and RF at 70 ns and read their figures from 72 to 79 ns, while the bias was still powering up with a time constant of about 15 ns. At slow the core tails carried 2.31 mA where they settle at 2.54 mA, and the mixer gain read 9.06 dB where it settles at 10.6 dB. The dac bench read the LSB about 10 % low at slow, and no measure checked its own settling.
     - serious
     - Every LO-driven short bench powers up for 160 ns before the LO, where the tail is within 0.03 % at every corner, and the dac bench holds each code from power-up in a run of its own. Each figure is read over a window of whole periods whose two halves must agree within a stated tolerance, or the post script fails the run, and the dac and headroom benches print through the post script. Settled, the LSB at fast left no margin, so both shares of the DAC reference are 3 % smaller.
     - Settling tests in tests/test_measure.py for every figure of the mixer, compression, lo_drive, noise, dac, headroom and whole benches (settled, drifting up and down, a missing input). `signoff sim` runs of each bench at the corners and conditions of its rows, and of the whole bench nominal at typical, listed with the settled figures in the design notes. ``make crossings`` on commit 079a3a6 with the settled benches and the mended power-up: every row met at every crossing, the least gain 6.04 dB at slow_hbt_hot_ss and 3.135 V and the least VCE when hot 0.505 V at fast_cold_high, where the unsettled benches had missed with 5.92 and 0.498 V (crossings record).
   * - D2
     - The first mismatch draw needed codes 5 to 9 at every corner (106.4, 89.6 and 106.7 mV before trim at typical, slow and fast in the sign-off run of commit 6ef6442), and the untrimmed offset over the sign-off's draws and 13 more was about 39 mV rms, twice the architecture's budget of 60 mV at three sigma, against a trim reach of 104 to 122 mV.
     - serious
     - Not mended yet. Scratch copies of the first draw that keep every random number but scale one family, block or device group's mismatch to zero put the LO-driven part on the RF pair's area mismatch: about -77 mV of the draw's -107 mV, nothing with the LO off. Most of it is LO self-mixing through the RF devices into their own bases (its share falls to about 3 mV in a scratch copy with the degeneration DC-blocked and the bases shorted at 122 GHz), the rest the pair's DC imbalance through the DC term of the switching product (design notes, untrimmed offset). The budget stands in the pending list.
     - ``make record-offset``, the dac bench over 50 draws a corner, committed as the offset record with the spread and the share of draws beyond the reach. On the bias of commit e1c8918 all 150 draws ran: 28.8, 27.0 and 27.1 mV sigma at typical, slow and fast, mean and three sigma 91 to 98 mV against the 60 mV budget, no draw beyond the reach (0 of 50 a corner, 0 to 7.1 % at 95 %), least margin 26.9 mV. The budget stays in the pending list.
   * - D3
     - Samples 1 and 5 of seed 2027 at slow stopped the whole bench at 24.05 and 28.0 ns, during the power-up, with a time step too small on the tail cascode npn. bias_rf rises some 15 ns before the PTAT mirror feeds tail_drive, so the grounded loop capacitor held the cascode's collector 1 V under its base, and its emitter node had no other path. The offset row was signed off only for the draws that started.
     - serious
     - The tail loop capacitor returns to bias_rf, which lifts tail_drive with the cascode's base, so the cascode's base-collector junction stays reverse biased through the ramp. Device count and order are unchanged. A power-up bench holds the whole bench's instances, ramp, clock, reset and step control up to the LO start, and prints the core tail current only when its two 10 ns halves before the LO start agree within 1 %.
     - the project's own powerup row, 2 mA or more with 20 draws at three corners. With seed 2027 at slow, 5 of 7 draws started before the change and 7 of 7 after. Over the row's 20 draws, 20, 19 and 20 started at typical, slow and fast before the change (slow sample 11 stopped at 22 ns on the RF follower) and 60 of 60 after, with 2.21 to 4.38 mA (signoff sim powerup --samples 20 -j 2 on the bias of commits 6ef6442 and 8577c0d, extracted core). Scratch whole-bench runs of samples 1 and 5 at slow with the bias of commit 8577c0d calibrate to codes 26 and 43, with 2.79 and 0.90 mV after trim and a gain of 10.53 and 10.79 dB (extracted core). In the sign-off run of a clean clone of commit aeeae52, with the settled dac bench's smaller DAC reference, 58 of 60 draws powered up. Typical sample 11 and slow sample 18 stopped at 14.05 and 26.0 ns on the self-heating of xq_ptat1 and the RF follower, which the next change mends: the start-up lifts the core gate rather than the core base, so the PTAT devices no longer saturate while their cascode is off, and the RF follower's collector resistor (2 kohm) and drive capacitor (4.5 pF) let it keep bias_rf up with its base at power-up (design notes, bias). Device count and order are unchanged. With the change, 60 of 60 draws of the powerup row started with an 8 um start-up sense device, and 60 of 60 with the 16 um one that was kept, whose tail drift between the halves is 0.44 to 0.57 % at slow and 0.13 to 0.33 % at typical and fast (signoff sim powerup --samples 20, extracted core); make crossings powers up and settles at every crossing; the stability bench gives 84.2 degrees or more for both loops at three corners.
   * - D4
     - The stability bench failed a run on any "singular matrix" in its log, so at fast_slow_passives and slow_hbt_hot_ss it stopped in the tail loop's first operating point although dynamic gmin stepping then converged, and it never ran the replica loop.
     - moderate
     - The bench fails a run on a failed source stepping, an aborted analysis, an iteration limit, a time step too small, an ngspice error, a singular matrix that no completed stepping follows, a missing or garbled output, or a tail current under 0.5 mA, and runs every loop before it exits. ngspice's messages go to a file of their own, because they cut a printed value in one run.
     - tests of the stability bench (a log with a recovered singular matrix passes; a failed gmin and source stepping, a singular matrix with no recovery, an aborted analysis, a missing or garbled output and an unstarted bias fail). Both loops' margins at the three corners and the seven crossings are in the crossings record: 71.3 degrees or more on the bias of commit 8577c0d, and 83.8 degrees or more on the mended power-up bias (make crossings on commit 079a3a6, bias schematic).
   * - D5
     - make sim and make cal simulated the core's schematic and marked each line so, while sign-off judges the extracted core, so the main command printed a gain above the signed-off one.
     - moderate
     - Both targets extract the drawn core as sign-off does (``signoff extract signoff/core.toml core``, redone whenever the layout script or the core's schematic is newer), put the extracted netlist in place of the core's schematic, and name the view in every printed line. A missing or stale extraction, or one whose ports differ from the schematic's, stops the run. ``VIEW=schematic`` keeps the schematic on request, and an unknown view stops with a message.
     - tests/test_make.py (the deck holds the extracted core by default and the schematic on request, a missing, stale or mismatched extraction stops, an unknown view stops, every line names the view); ``make sim`` at typical at commit fb641ed, 12.84 dB after calibration on the extracted core, as the nominal whole bench of ``signoff sim`` on the same layout.
   * - D6
     - The LO feeds were not matched. ip and qp ran on Metal3 across the outer bases and in and qn on Metal2 between the inner ones, so ip carried 6.32 fF against 4.32 fF for in, qp 6.41 against 4.60 fF for qn, and ip coupled 0.80 and 0.42 fF into x1 and x2 where in coupled 0.47 and 0.22 fF.
     - moderate
     - Both phases of each pair run on Metal3 across the whole quad, the inner phase carried on to the outer columns, with the line levels and feed positions set so that the extracted capacitances and couplings balance. The I pair agrees within 5 % in total and into x1 and x2. The Q pair agrees within 9 % in total and 6 % in its summed coupling into the stacked nodes, with 12 % (0.035 fF) left on its coupling into c2 (design notes, drawn core).
     - ``signoff extract signoff/core.toml core`` before and after; ``signoff run signoff/core.toml`` at commit fb641ed, SIGNOFF PASS with the planted layout fault caught by LVS and the mixer gain at 12.46, 9.42 and 14.04 dB at typical, slow and fast and 6.68 dB at slow and 85 C (extracted core); nominal whole bench at typical, offset before trim 4.73 mV before and 2.79 mV after.

Review of the model plan
------------------------

The plan for the model, its fit, its records and the second circuit fault was read against the budgets and the sign-off's rules before the model was built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - A slip in a circuit moves the fitted model and the transistors together, so model_gain cannot fail and the model fault catches nothing.
     - serious
     - The project keeps a row of its own on the model's gain, 6 dB or more at typical, and the fault is aimed at it.
     - The fault entry of ``tests/faults/buffer_emitter_width.patch`` on model_gain_own. One model bench run at typical on a patched copy of commit e9c6671: the model's gain -2.19 dB, the transistors' -2.08 dB, model_gain met at 0.10 dB (design notes, model).
   * - M2
     - With about 12.8 dB at typical, a fault that costs 3 dB leaves 9.4 dB against the own row's 6 dB, and a slip in ``spice/core.cir`` moves nothing, because sign-off simulates the core from its layout.
     - serious
     - The slip sits in the IF buffer, which the models configuration simulates from its schematic, and costs about 15 dB. Its catch was shown on a patched copy before the fault entry was added.
     - The same run as M1.
   * - M3
     - A model fitted from the LO transient that it is compared with makes gain_error near zero whatever its form, and a linearity sweep that ends before the model's 1 dB point tests nothing of its compression.
     - serious
     - The fit takes DC sweeps, .ac runs with the quads held or injected and operating points, and the bench's one LO transient of the transistors is the comparison. The linearity record sweeps to -5 dBm and runs a transistor point near the model's 1 dB point.
     - The model bench at three corners in CI (model_gain, 0.09 to 0.51 dB in ``signoff sim`` of commit e9c6671); the linearity record.
