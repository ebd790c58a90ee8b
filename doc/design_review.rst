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
     - The comparator clock is busy AND NOT clk, so it evaluates in the low half-cycle. The gate is formed before the clock shifter (see S2).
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
     - Power-up runs 100 ns with LO and RF off, the LO starts 3 ns before reset release, and the windows sit after the latest allowed done.
     - whole bench prints the tail current at release and at the end; startup row.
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
     - The clock shifter takes clk OR NOT busy, so it rests high after calibration. The whole bench reads the 500 MHz phasor over 137 to 139 ns with RF off and subtracts it from the gain reading.
     - whole bench prints leakage_mv beside gain_db, and the project's own clock_leakage row holds it under 1 mV at three corners.
   * - S3
     - The start-up row passed a bias that settles at a third of its current, because it compared the currents only with themselves at 2 us.
     - serious
     - The startup bench prints settle_ns only when the tail and DAC reference currents at 2 us are within 5% of the fully started state at that corner.
     - startup bench, startup row. With the start-up injector removed the bench printed 375 ns, so the row fails.
