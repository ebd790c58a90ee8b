# Design notes

These notes keep what we learned while building Slarim on transistors: every design failure with its cause and fix, and the CPU time of the benches. Figures name the bench and the run that made them, and say whether the core was the schematic or the extracted layout. Figures from before the core was drawn come from the schematic.

## Design failures

### Core and match

- **Core conversion loss.** The first core lost 8 dB from RF base to load at 122.5 GHz, where the plan booked 2 dB (mixer transient with ideal bias sources, typical). The base resistance of an Nx=1 npn13G2 (about 116 ohm) is comparable to the reactance of its base-emitter capacitance at 122.5 GHz, and a sine LO switches the quads slowly. Nx=2 for the RF pair halves the base resistance but lowers the input impedance, so the series-inductor match gave less, and Nx=2 quads were slower at 0.75 mA (-9.3 dB core). We kept Nx=1 throughout and took the loss. The whole mixer still reaches 9.0 dB at typical and 8.0 dB at slow (mixer bench, sign-off run).
- **Input impedance probe.** The first AC probe of the RF base drove one side with the other floating and read -14 - j213 ohm, a negative real part from the capacitive emitter node. Driving both bases in antiphase gives the half-circuit value, 72 - j160 ohm, which sized the 200 pH series inductors.
- **Headroom.** The I quad fell to 0.39 to 0.43 V collector-emitter at 3.135 V and -20 C (headroom bench, three process corners, schematic). The LO swing at the quad bases is 0.25 V a side rather than 0.2 V, and the buffer's level shift and the full DAC current put 0.2 V on the loads. The I row base moved to vcc - 0.15 V, the Q row base nearer the RF level, and the tail resistors from 66 to 35 ohm, which met the row at ss only. The PTAT tail (see the bias notes) then met it at every corner, 0.52 V or more. Both attempts are in the attempts folder.
- **RF pair headroom.** Once the tail current fell when cold, the RF pair became the tightest device at ff on the peaks of the -22 dBm RF swing (0.48 V). The Q row moved from 0.38 to 0.41 of the way up from the RF level, which gives 0.52 V (headroom bench at 3.135 V and -20 C, fast, extracted core).
- **Headroom when hot at low supply.** With PTAT tails the tightest case moved to 85 C. At 3.135 V and 85 C the I quad reached 0.46 V at typical and 0.44 V at fast, because its emitters rise with the falling VBE while its collectors fall with the PTAT load drop. The I row is now pulled down through its top resistor by eight times the difference of a PTAT and a flat current, which cancel near -20 C, so it sits 0.14 V below vcc at -20 C and 0.25 V at 85 C. The Q row moved to 0.415 of the way up from the RF level and bias_rf rose by 15 mV for the tails. The least VCE at 3.135 V is 0.508 to 0.547 V at 85 C and 0.520 to 0.559 V at -20 C over the three corners (headroom bench, extracted core, runs outside CI). Both attempts of the hot row are in the attempts folder.

### Bias

- **NMOS follower for the RF base level.** Body effect pushed its gate drive to 1.29 V at slow, which put the replica PMOS in triode and cut the replica current by 18%. An npn follower with a diode-connected npn in its collector replaced it.
- **Mirror ratios.** PMOS of different density and degeneration on one gate broke the ratios, and the replica ran at 620 uA. Every mirror PMOS now has 4 uA/um, L = 1 um and 0.15 V of degeneration.
- **Slow power-up.** A 10 ns supply ramp took 160 to 220 ns to settle, from about 3 pF of hv gate on the mirror node behind heavy degeneration, a weak start-up pull-up and the replica loop slewing a 4 pF cap. The core current went to 80 uA, the degeneration to 0.15 V and the cap to 1.5 pF, and the pull-up was made stronger. It settles in 37 to 50 ns.
- **Replica density.** The replica was sized for an Nx=2 RF pair and ran at 0.3 of the density of the Nx=1 devices, so the RF emitters sat 60 to 80 mV low. It now carries 825 uA, 0.55 of the RF density.
- **Self-heating stall.** The Nx=1 diode in the follower collector stopped the headroom bench at ss, 3.465 V and 85 C with a NaN in the temperature limiting of the VBIC model, 70 ns into the run. An Nx=2 diode ran through there, but stopped the mixer bench at tt, 3.135 V and 85 C with the wcs HBT and the headroom bench at typical, 3.465 V and 85 C. The follower now has a 3 kohm collector resistor and a flat 0.4 mA NMOS sink on its emitter, so it always carries 0.25 to 0.3 mA.
- **Tail current with temperature.** The tail reference ran at 7.5 times lower density than the tails, so the tails lost a delta-VBE that grows when hot. With the slow HBT at 85 C the tails fell to 2.3 mA and the gain to 1.1 to 2 dB, while the flat and VBE/R mix left them 13 to 29% high at -20 C. The tails now copy a PTAT current through a reference at their own density, with its collector held at their level by a cascode from bias_rf. They carry 2.4 mA at slow and -20 C and 3.0 mA at slow and 85 C, and the gain at slow and 85 C is 6.7 dB (mixer bench, extracted core, run outside CI).
- **LO start at 3.135 V and 85 C.** With the diode gone, the mixer bench at tt and ff, 3.135 V and 85 C still stopped on the step into the LO start at 70 ns, with a NaN in the self-heating of whichever npn the solver checked first. It stopped on the RF follower, then with selft=0 there on the replica, then on a buffer follower, with a 2 kohm collector resistor, at Nx=2 and with the schematic core. Every node is steady up to that step. The mixer and headroom decks now use trapezoidal steps, which run through and read the gain at typical 0.08 dB above gear (12.48 against 12.40 dB, mixer bench, extracted core).
- **Tail cascode at power-up.** Two of seven mismatch draws of seed 2027 at slow (samples 1 and 5) stopped the whole bench at 24.05 and 28.0 ns with a time step too small on the tail cascode npn, and the power-up bench stops on the same draws at the same times. bias_rf rises from about 12 ns, some 15 ns before the PTAT mirror feeds tail_drive, while the grounded 1 pF loop capacitor held tail_drive near 0.17 V. The cascode's base then rose 0.8 to 1 V above its collector and its emitter, whose node has no other path while the tail reference is off. Both junctions conducted, up to 78 uA of base current, and the solver stalled where the collector current swung by up to 0.7 mA from one step to the next (scratch copies of the power-up runs of samples 1 and 5 with the cascode's nodes saved). The cascode was then at most 0.17 K above ambient, so self-heating is not the cause, although the stall sits in the self-heating model. The loop capacitor now returns to bias_rf instead of ground, which lifts tail_drive with the cascode's base. Its base-collector junction then stays 0.04 V or more reverse biased through the ramp, its base current stays under 1.1 uA, and both draws power up and calibrate in the whole bench (codes 26 and 43, 2.79 and 0.90 mV after trim, 10.53 and 10.79 dB, scratch runs of the whole bench's control on the power-up runs' netlists). Over 20 draws of the power-up row a corner, 20, 19 and 20 started at typical, slow and fast before the change, where slow sample 11 stopped at 22 ns on the RF follower, and all 60 after (signoff sim, extracted core). The device count and order are unchanged, so every mismatch draw is the same. The tail loop's margin rose and the replica loop's fell by about 3 degrees at every corner, to 71.3 degrees or more (stability bench, see the crossings record).
- **Power-up stalls left.** Those 60 of 60 were on the bias and DAC of the power-up change alone. With the smaller DAC reference of the settled dac bench merged in (commit aeeae52), two draws of the power-up row stopped in the sign-off run of a clean clone: typical sample 11 at 14.05 ns on the PTAT device xq_ptat1 and slow sample 18 at 26.0 ns on the RF follower, each with a time step too small in the self-heating model. The smaller reference changes its own devices' draws, which scale with their size, and the currents through the start-up, so the solver's steps take another path. Both are mended below.
- **PTAT devices saturated at power-up.** In a scratch copy of typical sample 11 with the bias nodes saved, the start-up drew the flat diode's gate into the core base, so the unit device and the PTAT bases rose to 0.79 V by 13 ns while the core gate stayed at 0.50 V: the PMOS mirror that lifts the core gate was not on yet, the inject current (83 uA) came from the charge of the flat gate rather than the flat diode (3.7 uA), and the PTAT cascode, whose gate is the core gate, was off. The eight PTAT devices were then saturated with their collectors at 0.02 V, and the solver stalled where their collector current changed sign. The start-up now lifts the core gate, so the shift diode and the PTAT cascode turn on together and the PTAT collectors stay near the core base. With the sense device at its old 1 um length start fell once the core gate reached about 0.9 V, before the core had latched, and the core gate took about 20 ns longer to come within 0.06 V of its level (scratch runs of typical sample 10); the tail's drift between the power-up bench's halves at slow rose from at most 0.62 % (19 draws that ran, before the change) to 0.69 to 0.92 % with an 8 um sense device, and fell to 0.44 to 0.57 % with 16 um (20 draws each, `signoff sim signoff/slarim.toml powerup --corner slow --samples 20`, extracted core). At 16 um start sits at 0.19 to 0.34 V once the core is up, from -20 to 85 C and 3.135 to 3.465 V, 1.4 V or more under the inject device's source (operating points of a scratch copy of slow sample 1). The steady state is otherwise unchanged: typical sample 10 gives 3.355 mA in its tails at 120 ns against 3.356 mA before (scratch runs with the 8 um sense device).
- **RF follower saturated at power-up.** With the start-up mended, slow samples 5 and 8 stopped at 30.05 and 31.0 ns on the RF follower. In a scratch copy of sample 5 the follower's base, driven by the replica PMOS's 825 uA into 1.5 pF at 0.55 V/ns, ran 1.0 V above bias_rf and 0.93 V above its own collector: its 3 kohm collector resistor let it give bias_rf at most about 0.73 mA, less the flat sink, to slew bias_rf's 3 pF. The follower's base-collector junction was forward biased by up to 0.93 V in that run and the same in sample 8. A 1.5 kohm collector resistor, a 1.5 pF bias_rf capacitor or a 3 pF drive capacitor, each alone, ran both draws through but left 0.74 to 0.86 V on that junction. The collector resistor is now 2 kohm and the drive capacitor 4.5 pF, so the drive slews at 0.18 V/ns and the follower can give 1.1 mA; the junction then peaks at 0.15 to 0.18 V forward (scratch copies of slow samples 5 and 8). The follower's VCE is 0.90 V at 3.135 V and 1.30 V at 3.465 V (slow sample 1, -20 to 85 C), and at most 1.425 V at slow_fast_passives, 3.465 V and 85 C, where it is now the greatest VCE of the headroom bench (make crossings, see the crossings record), under the 1.5 V that the collector resistor is there for. The replica loop's margin rose to 84.2 to 87.5 degrees and its crossover fell to 28 to 42 MHz (stability bench at three corners). The device count and order are unchanged, so every mismatch draw keeps its random numbers. With these changes all 60 draws of the power-up row started, with the 8 um sense device and again with the 16 um one (`signoff sim signoff/slarim.toml powerup --corner typical,slow,fast --samples 20`; with 16 um the drift between halves is 0.13 to 0.33 % at typical and fast), and the start-up bench settles in 0, 0.7 and 0 ns at typical, slow and fast.
- **Start-up bench mismatch.** The started-state reference first used a second copy of the bias, which drew its own mismatch, so seed 2 printed no settle time. Both analyses now run on the same instances.

### IF buffer and DAC

- **Buffer pair saturation.** With the pair bases tied to the core loads, the pair fell to 0.37 V collector-emitter at slow, -20 C, 167 mV input and code 0. A 0.28 V level shift (1.4 kohm rppd and a 200 uA sink on each side) fixed it, at the cost of 0.2 mA on each core load.
- **Buffer gain.** 300/100 ohm with Nx=2 gave 1.88 instead of 2.9, from the device's own emitter resistance and high injection at 1 mA. More emitter area and 95/340 ohm gave 2.42 (7.4 dB), which left the gain at 1.9 dB when hot with the slow HBT. The emitter resistors are now 44 ohm with a PTAT tail, so the device's own emitter resistance scales with rppd and the gain stays a resistor ratio near 4. Compression at typical is 0.15 dB with 40 mV at the buffer input (compression bench, extracted core).
- **DAC LSB window.** The LSB carries the buffer gain, which drops by about 10% from cold to hot and by 7% from the bcs to the wcs HBT. A DAC reference two thirds flat and one third PTAT holds the LSB at 3.34 to 3.88 mV over the three corners and four crossings, inside 3.23 to 4.0 mV (dac bench, extracted core). A first mix of two thirds PTAT over-corrected (3.11 mV at slow).
- **DAC LSB, settled.** Read before the bias had settled, the LSB was about 10 % low at slow and 4 % low at fast. Settled and with each code held from power-up, the first reference gave 3.999 mV at fast against the 4.0 mV limit (a review copy of the dac bench powered up for 200 ns). Both shares of the DAC reference are now 3 % smaller (device widths and source resistors), which gives 3.704, 3.606 and 3.917 mV at typical, slow and fast, with a reach of at least 111.8 mV each way (dac bench, `signoff sim signoff/slarim.toml dac --corner typical,slow,fast` at commit 3747818, extracted core). We cut only 3 %, because the reach is the trim's budget against the untrimmed offset. `make crossings` on commit 079a3a6 gives 3.53 to 3.93 mV at the seven crossings, with a reach of at least 109.5 mV (crossings record).
- **DAC unit devices.** The 63 repeated unit devices took about a quarter of the whole bench's time. Each bit is now one device of unit fingers. The kit draws threshold and mobility mismatch over the whole gate area and one width and one length error a device, and 150 draws a bit of both forms gave the same current spread within the 6% that 150 draws resolve (0.33 against 0.34% for bit 5, 1.33 against 1.22% for bit 1, scratch operating-point deck). Any change in the device count shifts the kit's draws for every later device, so fixed-seed samples taken after such a change are new draws.
- **DAC reference settling.** Units of four w=1u l=2u devices put 2.2 pF of gate on dac_ref, which took 215 ns to settle, and 252 devices slowed every transient. Single w=0.25u l=2u units settle in 19 ns and hold their ratio within 1% over corners.
- **Buffer offset.** One large pair device a side gave 24 mV rms untrimmed, because the kit draws 10% emitter area per instance whatever Nx. Four Nx=1 instances a side give 12 mV rms.
- **Compression and follower voltage.** 80 ohm degeneration compressed by 0.29 dB at 168 mV, so it went to 95 ohm. A follower then reached 1.355 V, and its collector resistor was set to 160 ohm (1.31 V).

### Comparator, shifters and logic

- **Clock gate.** A 1.2 V gate ahead of the clock shifter took 650 ps, since the hv PMOS is weak at 1.2 V. The gate is formed in the shifter's own input devices.
- **Comparator offset.** A StrongARM sized for matching alone reached 4.3 to 12 mV sigma, from the kit's per-instance spread of W and L, and its large pair could not precharge in time. A resistor-loaded NMOS preamp (gain about 10, 0.34 mA) now sits ahead of a small StrongARM, for 1.5 mV sigma.
- **Latch hysteresis.** A NAND latch on the StrongARM outputs gave an apparent +29 mV offset, because its input capacitance depends on its state. Equal inverters now drive a NOR latch.
- **Precharge memory.** 1 um precharge devices left a memory of the last decision. Larger devices and PMOS shorts between the sides removed it.
- **Decision delay.** cmp arrived 0.86 ns after the clock edge at typical. Wider output inverters, latch and level_down devices bring it to 0.72 ns at typical and 0.84 to 0.91 ns at slow.
- **Decision timing at slow.** The comparator evaluated in the low half of the second cycle of each trial, so cmp reached the logic only about 0.1 ns before the edge that took it at slow, under the 0.18 to 0.19 ns setup of the kit's reset flip-flop. The comparator clock is now NOT (clk AND busy), formed in the shifter's input devices, so the deciding evaluation starts on the rising edge a cycle after the code moved. The whole bench prints cmp_setup_ns, 1.19 ns at slow (nominal run, extracted core). The earliest move of cmp after an edge is 0.56 ns at fast, above the 0.3 ns minimum input delay (comparator deck copy). The preamplifier loads went from 7.5 to 3 kohm so that it settles within that cycle (0.16 ns at slow). This costs about 0.4 mA and raises the comparator's offset sigma from about 1.5 mV to 1.8 to 2.1 mV (comparator bench, 15 samples a corner). The logic's routed code clock-to-output must stay at or under 0.35 ns.
- **Library name.** vlnggen writes a hidden library when given only .sv files, so the wrapper is copied as sar_cosim.v and read with -sv.

### Benches and tools

- **Operating point.** The operating point of the whole analog top failed to converge in some runs (tt, 85 C, 3.465 V, and after small changes at 27 C), with NaN from the start. Every transient bench now powers up from 0 V through a 10 ns supply ramp before the LO and RF start (see the settling of the short benches below).
- **Event-driven instances halve the time step.** Any XSPICE bridge or d_cosim instance in a deck doubles the accepted time points of the analog solution (985 against 470 on a small RC deck with a 61 GHz source).
- **Whole bench time steps.** With trtol cut to 1 by the XSPICE devices and gear at reltol 1e-4, the 61 GHz LO forced 0.12 ps steps, 366,000 time points and 1647 s at typical. We set xtrtol=7 and trapezoidal steps, which give 0.36 ps steps and 107,000 points. Trap needs about 40% fewer points than gear at the same tolerance, and its gain converges from below: 8.557 dB at trtol 7 and 8.626 dB at trtol 1, against 8.604 dB for gear at trtol 1 (whole bench at typical, extracted core, first-cut bias, scratch runs). So we stop at trtol 7.
- **Whole bench windows.** The search always takes 13 cycles, so the windows follow done, 25.1 ns after reset release, instead of the latest allowed done, and the post script fails the run when done rises later. The gain is read over two IF periods from 33.5 ns after the LO start, like the mixer bench, and the run stops 37.5 ns after the LO start. The first version read the gain over one IF period. The post script counts every window from the LO start that the deck writes to its stimulus file.
- **Bias settling before the LO.** With the LO at 100 ns, the core tail current at slow was 1.1 to 1.4 % lower at reset release than at the end of the run (the tail current that the whole bench printed in the CI run of commit 06cb419, nominal and five draws), against the 1 % that the architecture's bench definition asks. Nothing judged the printed currents. A scratch copy of the slow run with the LO off showed the tail still rising with a time constant of about 14 ns at 100 ns, so the trim was taken before the bias had settled. The LO now starts at 120 ns, the bench prints tail_drift_pct, and the project's own tail_settled row holds it at 1 % or less at three corners with five draws. The extra 20 ns without LO cost about 1 % of the run's time points. At typical the drift fell from 0.70 to 0.18 %, and the figures stayed within the checks for a bench change: gain 12.7625 against 12.7593 dB, code 30, offsets 4.727 and 2.867 mV against 4.683 and 2.868 mV (signoff sim at typical, extracted core). In the CI run of commit 13c1b07 the whole bench printed 0.16 to 0.22 % at typical, 0.29 to 0.35 % at slow and 0.11 to 0.14 % at fast over the nominal runs and five draws, and the six runs whose codes were compared with the CI run of commit 06cb419 (typical, slow and their first draws, the fast first draw and the slow third draw) ended on the same codes. The row judged only typical in that run, because it named no corners; it names all three since.
- **Search at a looser step control.** The search needs the offsets and the decisions, not the 122.5 GHz gain, so we ran it at trtol 70 and the rest of the whole bench at trtol 7. ngspice takes xtrtol whenever an analysis starts or resumes, so the deck stopped at reset release and at 129 ns to change it (`option reltol` given between a stop and a resume did not change the time step). The search then took 950 time points a nanosecond against 3044, and the nominal run at typical kept its code (30), cycles, gain and offsets within 0.02 mV, for 279 against 463 CPU s. With mismatch it failed. The LO self-mixing part of the offset needs the fine steps: in the sign-off run of commit a94ec52 the fast corner's first draw read -122 mV at the reset code where trtol 7 reads -107 mV, ended on code 3 instead of 7, and left 17.8 mV after trim instead of 1.1 mV. Two draws at typical checked before that ended on the same code and one code apart. The search is back at trtol 7 for the whole run.
- **LO start breakpoint.** A sine source sets no breakpoint where it starts, so the solver stepped across the LO start with a 20 ps step. With bias_rf 15 mV higher that stopped the headroom bench at slow, 3.135 V and 85 C with a NaN in the self-heating of the RF follower, and a smaller follower collector resistor did not help. Every deck with the LO now holds a source whose corner puts a breakpoint at the LO start and another at the RF start. With the earlier bias the mixer gain at typical is the same with and without it (12.4787 dB, scratch runs).
- **KLU with trap.** With trapezoidal steps and KLU one mismatch draw stopped at 36 ns with a time step too small on the LO input. Without KLU it runs through, and KLU saved no measurable time, so it stays off.
- **Looser Newton tolerance.** reltol 7e-4 with trtol 1 kept the same step control and cut the Newton iterations by only 7%, for 2% of the time. The cost is in the number of time points, not in convergence.
- **Stability bench on a recovered warning.** The stability bench failed every run whose log held "singular matrix", so it stopped at fast_slow_passives and slow_hbt_hot_ss in the tail loop's first operating point, although dynamic gmin stepping then converged, the tails carried 3.3 and 4.0 mA and both .ac runs completed. The replica loop was never run after that. The bench now fails a run on what ngspice failed to do: a failed source stepping (which follows a failed gmin stepping), an aborted analysis, an iteration limit, a time step too small, an ngspice error, a singular matrix that no completed stepping follows, a missing or garbled output, or a tail current under 0.5 mA. Every loop is run before the bench exits. ngspice also wrote its messages into the middle of printed values, which cut current_sense in one run at slow_hbt_hot_tt, so the bench now keeps the messages in a file of their own. Both loops run at the three corners and the seven crossings, with 71.3 degrees or more on the bias of commit 8577c0d and 83.8 degrees or more on the mended power-up bias (crossings record).
- **Start-up step at fast.** With the PTAT bias the startup bench stopped at fast, 0.5 us into the 1 us ramp, with a time step too small on the self-heating of the PTAT unit device, which was just turning on. The bench now limits its step to 0.2 ns and runs at the three corners and the seven crossings (signoff sim, outside CI).
- **Q phase fault no longer caught.** The planted slip that feeds the Q row with the I phases dropped the first cut's gain under 6 dB, but the PTAT bias gives 12.48 dB at typical, and with the slip the gain is still 12.27 dB. With a 0.3 V LO the quads switch softly, so the product of two quads on the same phase keeps a strong term at twice the LO. The slip stays in the faults folder as a listed miss, and the planted circuit fault is now a DAC reference drawn at the wrong length, which halves the trim reach.
- **make sim on the schematic.** make sim and make cal simulated the core's schematic, while sign-off judges the extracted core, so the main command printed a better gain than the signed-off one. Both now extract the drawn core with `signoff extract signoff/core.toml core` as a make step, put the extracted netlist in place of the core's schematic as sign-off does, and stop on a missing or stale extraction rather than fall back to the schematic. VIEW=schematic keeps the schematic on request. At commit fb641ed `make sim` printed 12.84 dB after calibration, 12.18 dB at -22 dBm, 1.10 mV after trim and 12.26 mA at typical, each line marked as the extracted core, the same gain, offset and current as the nominal whole bench of `signoff sim` on that layout.
- **Bias loop gain at fast.** The .ac loop gain of the tail reference loop at fast started at -180 degrees, which looked like positive feedback below 100 kHz. A DC sweep showed that the self-heating npn13G2 at the tail reference gives .ac an output conductance of the wrong sign (-0.2 uS, against +1.45 uS from the sweep). The crossover is unaffected. The stability bench therefore takes each loop's sign and static gain from two operating points, and its margin from the .ac run at crossover.
- **Short benches read before the bias settled.** The mixer, compression, lo_drive, noise, dac and headroom benches started the LO and RF at 70 ns and read from 72 to 79 ns, while the bias was still powering up with a time constant of about 15 ns at slow. Nothing checked it. With the LO off, the core tail current is 8.1, 13.0 and 5.6 % under its final value at 70 ns at typical, slow and fast (14.1 % at slow and 85 C), 0.18 to 0.46 % at 120 ns, and 0.003 to 0.029 % at 160 ns (scratch deck of the analog top with the LO off, `signoff sim` at the three corners and at slow and 85 C, extracted core). The DAC reference and the IF output at code 0 follow the tail. The short benches now start the LO and RF at 160 ns, where the tail is within 0.03 % at every corner, about 0.005 dB of gain. Each figure is read over a window whose two halves must agree (see the tolerances in the post script), and the post script fails the run when they do not. The dac and headroom benches now print through the post script too. The settled figures are in the table below. The 90 ns more before the LO cost about 4,500 time points a run at 20 ps steps, about a fifth more than before.
- **Whole bench windows of whole clock periods.** The whole bench read its offset before trim over half a clock period and its trimmed offset and leakage over one, so halves of those windows would each have held part of the 500 MHz clock leakage. Reset is now released 7 ns after the LO start, the offset before trim is read over the two clock periods before that, and the trimmed offset and leakage over two clock periods from 33.5 ns. The RF starts 37.5 ns and the run ends 43.5 ns after the LO start. The LO still starts at 120 ns, where the tail is within 0.5 % at every corner and the tail_settled row holds the drift.
- **Creep after a DAC code step.** A first settled dac bench changed the code 5 and 9 ns after the LO start and failed its own check: 2 to 4 ns after the step from code 32 to 0 the IF output still moved by about 0.1 mV/ns (111.28 and 111.40 mV over the halves of 167 to 169 ns at slow), which the self-heating of the core and buffer devices explains (the kit's thermal time constant of an Nx=1 npn13G2 is about 5 ns). Each code is now held from power-up in a run of its own (alterparam and reset keep the mismatch draw), which costs fewer time points than waiting out the creep with the LO running. A reset drops the saved device currents, so the deck repeats its save before each run.
- **Creep after the LO start.** The LO start moves the offset in the same way. On the first mismatch draw at typical the whole bench read -106.55 and -106.77 mV over the halves of its offset window before trim (123 to 127 ns), about 0.1 mV/ns, where the nominal run moves by 0.015 mV. Trimmed, the same draw reads -0.096 and -0.080 mV 34 ns after the LO start. An offset before trim is therefore held to 0.5 mV between halves, and a trimmed one to 0.1 mV. The part of the creep that remains after the window was not run, so an offset before trim of 100 mV may still be off by a few tenths of a percent.
- **Dac bench step control.** Held from power-up for each code, the dac bench took about 84,000 time points and 470 s of elapsed time a run with gear steps and a 20 ps cap, too dear for a record over 150 draws. With trapezoidal steps and a 100 ps cap before the LO it takes 15,500 accepted points for the last code, against 28,400, and 238 s in all against 467 s (typical, nominal, scratch copies of the `signoff sim` deck of commit ee240dd run by hand with four runs side by side). The outputs at codes 32, 0 and 63 moved by 0.05, 0.05 and 0.05 mV at typical and by 0.17, 0.18 and 0.17 mV on the first draw, and the LSB by under 0.001 mV. The cap before the LO alone moved nothing by more than 0.002 mV.
- **Parameter sweep refused.** `signoff sim ... mixer --at prf_dbm=-22` stopped with "the deck of bench mixer never uses {prf_dbm}". The sign-off reads a quoted `.param` value only up to its first space, and the RF level expression of the analog top held one after a comma. The expression is now written without spaces, and the mixer bench still reads 12.845 dB at typical and -34 dBm. The fault in the sign-off is listed in the pending list.
- **Hot headroom, settled.** Settled, the least VCE at 3.135 V and 85 C is 0.5035 V at fast, on the core tails (xq11 and xq12), against 0.5 V. The I quad is no longer the tightest device there. Raising bias_rf by about 5 mV would share the margin between the tails, the RF pair (0.516 V) and, at -20 C, the Q quad (0.518 V at fast), but it was not run, and the row is met at every corner.

## Model

`model/slarim.va` is a behavioural model of the whole part, compiled with OpenVAF, with the same ports as the transistor top. The model bench (`benches/model.py`) fits it at the corner from block runs of the analog top on the netlist that sign-off gives it (the extracted core, every other block on the schematic), runs the fitted model and the settled mixer bench at the same corner, and prints the model's gain, the transistors' gain and their difference. No block run contains the conversion gain.

| Part of the model | Block run that sets it |
|---|---|
| Match, base voltage over the available voltage at 122.5 GHz | .ac with the quads held by DC, as the noise bench holds them |
| RF pair transconductance into the Q row | the same .ac, reading the RF collector current through 0 V sources and the current that reaches the loads |
| RF pair compression | DC sweep of a current across the RF bases, quads held |
| Nodes between the rows, a second-order low-pass | .ac of a current injected across them, at 61.5, 122.5 and 183.5 GHz |
| Delay between the rows | the Q row devices' transit at 122.5 GHz (collector over emitter current), quads held |
| LO at the quads' junctions | .ac of the LO path at 61 GHz, times the share of the base voltage that a row steers at 61 GHz against the IF |
| Steering of each row, tanh scale | DC sweep of each row's base voltage with the other row held |
| Load and its pole, buffer gain and output resistance | .ac with a current injected at the loads and at the IF output |
| Offset, its LO self-mixing part, DAC LSB and reach, supply current | operating points at codes 32, 0 and 63, and a 5 ns LO run from the operating point with the RF off |

The comparator's offset and delay are parameters that the run which uses them sets.

### Fit failures

- **Floating injection counts half the current.** A floating current source between the two loads sees twice the single-ended resistance, so its transfer counts half the differential collector current. The first fit mixed the two counts and put a pole of the stacked nodes at 39 GHz. Every transfer is now taken in the floating count, with the RF collector current halved.
- **Tanh fit of a degenerated pair.** A tanh fitted over the whole DC sweep of the RF pair read 16.5 mS against a slope of 13.9 mS at zero, because the degenerated pair stays linear longer than a tanh. The slope is now the linear term of a cubic through the points near zero, and only the voltage scale of the compression is fitted.
- **Model gain high with a held stack.** With the stacked nodes as one factor at 122.5 GHz and the tanh product of the two rows, the model read 14.28 dB at typical against 12.85 dB for the transistors (first model bench run, `signoff sim` at typical). A transient of the transistors with the device currents saved showed why: the lower row passes the RF to its collectors at 0.94 and 0.89 of ideal switching for the two sidebands, and the output is 0.45 of the RF collector current against 0.64 for ideal switching. The nodes between the rows carry 61.5 and 183.5 GHz, not 122.5 GHz, and lag by about 1 ps, so the two sidebands reach the upper row with different phases against its LO. With the same netlist, a pole between the rows alone read 14.70 dB, and a pole with the upper row's own delay 14.09 dB (scratch fits in the model bench's functions). With a second-order low-pass fitted to the injection's level and phase together and the lower row's transit added as a delay between the rows, the model reads within 0.6 dB of the transistors at the three corners (see below). The missed forms are recorded as attempts 1 to 3 of model_gain in `doc/attempts/`.
- **Gain at the quad junctions.** The LO's share at the junctions, from the steering .ac, is 0.96 at every corner, so the soft switching of the 300 mV LO (2.9 dB drop with the LO halved) is mostly the tanh of the steering, whose scale is 82 to 96 mV against 52 mV for an ideal pair.

### Fit at the corners

`signoff sim signoff/slarim.toml model --corner typical,slow,fast --samples 0 -j 3` of commit e9c6671 (extracted core, every other block on the schematic):

| Corner | Model | Transistors | Difference | Between the rows | Delay | Steering scale I / Q |
|---|---|---|---|---|---|---|
| typical | 12.75 dB | 12.85 dB | 0.09 dB | 220 GHz, quality 0.60 | 0.56 ps | 88.5 / 86.7 mV |
| slow | 10.38 dB | 10.77 dB | 0.39 dB | 195 GHz, quality 0.56 | 0.62 ps | 82.0 / 81.1 mV |
| fast | 14.73 dB | 14.22 dB | 0.51 dB | 253 GHz, quality 0.64 | 0.50 ps | 96.3 / 93.2 mV |

The low-pass fits the injection within 0.12 dB and 0.9 degrees at the three frequencies, and its fitted delay is zero, so the delay between the rows is the lower row's transit alone. The model has no loss of its own for the RF pair in switching. In the transistor transient at typical with the device currents saved (a scratch copy of the model bench's mixer run), the RF base voltage is 3 % under its value with the quads held, and the RF collector current a volt of base voltage a further 3 % under.

The model's own deck keeps ngspice's default tolerances. With reltol 1e-6 and gear steps its gain moved by at most 0.03 dB at the three corners (scratch runs of the fitted cards of commit e9c6671).

### Records

`make record-linearity` and `make record-lo` on commit 28b678c fit the model at each corner and sweep it, beside mixer bench runs with the extracted core. Over RF power the model stays within 0.51 dB of the transistors at -34 dBm, -22 dBm and the whole dBm nearest its input 1 dB point (-16.9, -17.2 and -16.5 dBm at typical, slow and fast), and it compresses with them (`doc/linearity_record.md`). Over LO drive it holds only near the 300 mV that it is compared at: with the LO halved it reads 1.09, 0.12 and 2.08 dB above the transistors at typical, slow and fast (`doc/lo_record.md`). With the LO halved the transistors lose 2.88, 1.81 and 3.72 dB and the model 1.70, 1.30 and 2.15 dB, so the switching of a weak LO is softer than the tanh of the DC steering with the junction share at 61 GHz. The LO drive row is judged on the transistors, so nothing rests on the model there.

`make record-calibration` on commit 63848d6 runs 200 draws a corner through the model's trim DAC and comparator and the SAR logic in d_cosim, each with one whole draw of the offset record (its outputs at codes 32, 0 and 63) and one comparator bench sample resampled with a fixed seed. No draw failed, done rose within 13 cycles every time, and the worst draws ended 8.75, 8.50 and 10.21 mV after trim at typical, slow and fast, none beyond 20 mV (`doc/calibration_record.md`). On the sign-off's seeds 1 to 5 the model ends on the whole bench's code at typical and on it or one code away at slow and fast, within 5.1 mV of its offset after trim. The record names the tree as dirty: beyond commit 63848d6 it held only the absolute paths in the model bench's runner, the refreshed test card and these notes, which change no figure. Its whole bench draws are the `signoff sim signoff/slarim.toml whole --corner typical,slow,fast --samples 5` run made on commit dddfaef, whose blocks and whole bench are those of commit 63848d6 (the one change since, a space taken out of the RF level expression, leaves the mixer gain at 12.845 dB).

Two faults of the first model that the calibration draws found are mended. The fit took the offset and the DAC terms from the output under the 1 kohm load, and the model added them ahead of its output resistance, so its offset before trim fell about 5 % short of the record's. Both now take them back to the open output. The draws run with gear steps at reltol 1e-6 and 1 ps, because at the default tolerance the 2.1 V output common mode let Newton stop up to about 5 mV off the differential output.

### Planted fault

The second circuit fault types the IF buffer's emitter resistors at a tenth of their width (`tests/faults/buffer_emitter_width.patch`). The buffer is simulated from its schematic in the models configuration, so the slip moves the model's fit. One model bench run at typical on a patched copy of commit e9c6671 read the model's gain at -2.19 dB and the transistors' at -2.08 dB, with the buffer's open-circuit gain at 0.70 against 3.94. The project's own model gain row (6 dB or more at typical) fails, and model_gain is met at 0.10 dB, because the fit sees the slip as the transistors do.

## Untrimmed offset

- **The first mismatch draw.** The first draw of the sign-off's samples needs codes 5 to 9 at every corner, while the other four need codes near 32. We took its dac-bench draw at typical (extracted core, code 32, RF terminated, LO started at 150 ns after a settled power-up) into scratch copies in which the kit's mismatch of one device family, one block or one device group was scaled to zero while every random number was still drawn, so that every other device kept its own draw. The copy with the full draw reads -52.1 mV with the LO off and -106.7 mV with it on, where the whole bench read 106.4 mV before trim in the sign-off run of a clean clone of commit 6ef6442, so the dac bench and the whole bench draw the same mismatch for a seed. These copies were taken from the `signoff sim` deck of the dac bench at commit 6ef6442, before the LO feeds were matched, and run by hand. Without mismatch it reads -1.9 and -4.8 mV.

| Mismatch kept | LO off | LO on |
|---|---|---|
| every device | -52.1 mV | -106.7 mV |
| none | -1.9 mV | -4.8 mV |
| HBT only | -42.6 mV | -96.8 mV |
| rppd only | -8.2 mV | -11.2 mV |
| MOS only | -4.1 mV | -6.9 mV |
| cap_cmim only | -1.9 mV | -4.8 mV |
| HBT of the core | -39.9 mV | -90.2 mV |
| HBT of the bias, of the IF buffer | -2.0, -1.5 mV | -5.2, -4.4 mV |
| RF pair (xq1, xq2) | -1.9 mV | -81.8 mV |
| I quad | -37.6 mV | -13.4 mV |
| Q quad | -1.9 mV | -3.5 mV |
| tails | -1.9 mV | -4.7 mV |

- The LO-driven part of the draw is the RF pair's. The I quad's own offset (-37.6 mV) is cut to about a third by switching, as the architecture expects, but the RF pair's area mismatch, which does nothing with the LO off, adds about -77 mV once the LO runs.
- Two paths carry it. The pair's VBE mismatch across the degeneration resistor moves DC current from one side to the other, and the DC term of the switching product turns that into IF offset. That term depends on the phase between the rows: with the Q phases moved by -10 and +10 degrees the RF pair's share reads -96.1 and -63.5 mV. With the degeneration resistor in series with an ideal 600 fF capacitor (scratch only), which leaves each side with its own tail's DC current, the RF pair still gives -64.9 mV, and moving the Q phases by +10 degrees changes that by only 2.5 mV. With 10 pF from each RF base to ground as well, which shorts the bases at the LO's second harmonic, it falls to -7.4 mV. So most of it is LO self-mixing: the stacked node above the RF pair rides at twice the LO, the RF devices couple that ripple back into their bases, unequally once their areas (and so their junction capacitances) differ, and the pair then converts the difference like an RF signal at 122 GHz, in band.
- **The offset record.** `make record-offset` runs the dac bench over 50 fixed seeds a corner (`doc/offset_record.md`). The dac and whole benches draw the same mismatch for a seed: at commit aeeae52 the dac bench's offset at code 32 and the whole bench's offset before trim in the CI run agree within 0.2 mV in magnitude for typical samples 1 and 3 (101.15 against 101.11 mV, 17.30 against 17.16 mV) and slow samples 1 to 4 (87.00 against 86.83, 13.10 against 13.05, 10.77 against 10.60, 10.78 against 10.85 mV). The first record run, on commit 529370a, was stopped when the session's time ran out, with 50 draws at typical and 39 at slow. The record was run again in full on the bias of commit e1c8918, which mends the power-up stalls, alone on 8 cores (the tree held edits to the design notes and the design review only, so the record names the commit as dirty): 150 draws, none failed, in about 72 minutes. The untrimmed offset is 28.8, 27.0 and 27.1 mV sigma at typical, slow and fast, with means of -11.7, -12.6 and -10.0 mV, so that the mean and three sigma reach 98.1, 93.5 and 91.1 mV against the budget of 60 mV. No draw passes the reach (0 of 50 at each corner, 0 to 7.1 % at 95 %), and the least margin is 26.9 mV, on seed 1 at typical. Over the 88 draws that both runs hold, the offset at code 32 moved by at most 0.02 mV with the power-up mend. Fifty draws bound the share beyond the reach only to 7.1 %, which is not negligible, so the budget stays in the pending list.
- The core is not changed for it yet. A 122 GHz ripple at the RF bases can't be filtered without filtering the RF, so the remedies lie in the core: less second-harmonic ripple on the RF collectors, or a pair whose coupling from collector to base is smaller against its gain. Each moves the drawn core and the gain. The spread that the trim must cover is in the offset record.

## Drawn core

- **Drawing.** The core is drawn by a short gdstk script from the kit's npn13G2 cells, with rppd and cap_cmim drawn to the schematic's sizes as the kit's PCells draw them. The right half is the mirror image of the left. Each tail is two Nx=1 cells, which LVS merges into the schematic's Nx=2 device. The loads sit in one row, mirrored, 15.2 um apart, with the four LO feeds running up between them on Metal4, so that no LO line crosses a load.
- **Pin rules.** Ports labelled on bare wire ends broke the kit's pin rules. Each port now has its own pad on the metal and its pin layer, the size of a via pad.
- **Riser short.** In a first draft one metal riser shorted c1 to e1, which LVS reported as a merged net. The riser was moved off the other net's strip.
- **Wire estimates.** The schematic's wire estimates on x1, x2, c1, c2, e1 and e2 (2 to 3 fF) were removed once the core was drawn. Extraction gives 2.8 and 2.9 fF on c1 and c2, 5.4 and 5.1 fF on x1 and x2, and 4.0 fF on e1 and e2 (signoff run of the core configuration, extracted layout).
- **LO feeds not matched.** In the first drawing the outer phase of each pair (ip, qp) ran on Metal3 across all four bases and the inner one (in, qn) on Metal2 between the two inner bases only, so the outer phases carried about 2 fF more and ip coupled 0.80 fF into x1 where in coupled 0.47 fF. Both phases of each pair now run on Metal3 across the whole quad, with the inner phase carried on past its bases to the outer columns, so that both lines cross the same stacked-node wires. Two effects remained, and the levels and feed positions were set against them in the extracted core. The lower I line couples into the Q collector joins and the upper one into the I emitter straps, and each Metal4 feed couples most into the stacked nodes on its own side. The I lines moved 0.85 um further from the Q collector joins, the ip feed runs right of the axis and the in feed left, and the Q feeds, which pass the whole stack, run nearest the axis.

The table gives each LO net's extracted capacitance and its couplings into the stacked nodes, before and after, in fF (`signoff extract signoff/core.toml core`, extracted layout of commit 6ef6442 and of commit d69f86f).

| LO net | Total | Into x1 | Into x2 | Into c1 | Into c2 |
|---|---|---|---|---|---|
| ip | 6.32 / 6.59 | 0.797 / 0.443 | 0.417 / 0.386 | 0.021 / 0.014 | 0.021 / 0.014 |
| in | 4.32 / 6.31 | 0.465 / 0.462 | 0.220 / 0.375 | 0 / 0 | 0 / 0 |
| qp | 6.41 / 7.05 | 0.102 / 0.059 | 0.064 / 0.057 | 0.337 / 0.290 | 0.287 / 0.266 |
| qn | 4.60 / 6.42 | 0.056 / 0.064 | 0.154 / 0.072 | 0.209 / 0.278 | 0.257 / 0.301 |

The I pair now agrees within 5 % in its total and in its couplings into x1 and x2, and ip keeps 0.014 fF into each of c1 and c2 where in has none. The Q pair agrees within 9 % in its total, 6 % in its summed coupling into the four stacked nodes (0.671 against 0.715 fF) and 4 % into c1, but qn couples 12 % more into c2 (0.035 fF) and 0.015 fF more into x2. Scans with the two Q levels exchanged showed that the upper line couples more into the Q row above it, whichever phase it carries, and two lines on one layer cannot share a level. The two lines of each pair now run side by side, so the coupling between the phases of a pair rose from 1.19 to 2.19 fF (ip to in) and from 0.22 to 2.31 fF (qp to qn). The stacked nodes stay under 10 fF (x1 5.40 and 5.18 fF, x2 5.14 and 5.26, c1 2.84 and 2.87, c2 2.93 and 2.96, before and after).

The nominal whole bench at typical (`signoff sim signoff/slarim.toml whole --corner typical --samples 0 -j 1`, extracted core, no mismatch) read an offset before trim of 4.73 mV before and 2.79 mV after (commit 6ef6442, in an export of that commit, and commit d69f86f). The search ended on code 30 and 31 with 2.87 and 1.10 mV after trim, and the gain after calibration moved from 12.76 to 12.84 dB. The two runs accepted 114,093 and 114,024 time points in 505 and 560 s of analysis, on a machine shared with other runs. `signoff run signoff/core.toml` at commit fb641ed gave SIGNOFF PASS, with the mixer gain of the extracted core at 12.46, 9.42 and 14.04 dB at typical, slow and fast and 6.68 dB at slow and 85 C, and its planted layout fault caught by LVS.

## Settled figures

These are the figures of the short benches with the LO and RF at 160 ns, each of which passed its settling checks. Every run is `signoff sim signoff/slarim.toml BENCH` with the corners named, extracted core and every other block on the schematic. The mixer and headroom runs are of commit 56833ac, the dac runs of commit 3747818 and the rest of commit ed3782a, which hold the same circuits and decks for these benches.

| Bench and condition | Typical | Slow | Fast |
|---|---|---|---|
| mixer gain | 12.771 dB | 10.615 dB | 14.079 dB |
| mixer gain at 85 C (gain_slow_hot at slow) | 11.076 dB | 7.407 dB | 14.079 dB (fast is at 85 C) |
| mixer gain at 3.135 V (gain_fast_low at fast) | 12.616 dB | 10.615 dB (slow is at 3.135 V) | 13.480 dB |
| mixer tail current | 3.161 mA | 2.543 mA | 3.979 mA |
| dac offset at code 32 (reset) | -4.622 mV | -2.809 mV | -6.105 mV |
| dac output at code 0 and code 63 | 113.95 and -119.41 mV | 112.59 and -114.56 mV | 119.30 and -127.50 mV |
| dac reach down and up | 118.57 and 114.79 mV | 115.41 and 111.75 mV | 125.40 and 121.39 mV |
| dac LSB | 3.704 mV | 3.606 mV | 3.917 mV |
| headroom least VCE, 3.135 V, -20 C (vce_min) | 0.5238 V | 0.5525 V | 0.5182 V |
| headroom least VCE, 3.135 V, 85 C (vce_min_hot) | 0.5149 V | 0.5340 V | 0.5035 V |
| headroom greatest VCE, 3.465 V, -20 and 85 C (vce_max) | 1.329 and 1.298 V | 1.295 and 1.265 V | 1.331 and 1.311 V |
| compression, gain at -34 and -22 dBm (gear steps) | 12.691 and 12.580 dB, delta 0.112 dB | | |
| lo_drive, gain at full and half LO (gear steps) | 12.691 and 10.019 dB, drop 2.673 dB | | |
| noise, gain (gear steps) and DSB noise figure | 12.691 dB, 20.08 dB | 10.482 dB, 21.76 dB | 13.947 dB, 19.29 dB |

The whole bench, nominal at typical (nominal run of `signoff sim signoff/slarim.toml whole --corner typical`, commit 56833ac), passes every settling check of its post script: gain 12.763 dB, code 30 in 13 cycles, offsets 4.692 mV before and 2.708 mV after trim, leakage 0.003 mV, supply current 12.25 mA and tail drift 0.13 %. Its halves differ by 0.015 and 0.009 mV for the offsets, 0.0002 dB for the gain and 0.0001 mA for the supply current. Before this change it gave 12.7625 dB, code 30 and 4.727 and 2.867 mV (design notes above). The settled mixer gain at slow, 10.615 dB, now agrees with the whole bench's 10.595 dB. In settled runs the halves of a gain window differ by at most 0.009 dB (slow, 85 C), those of the tail current by 0.3 uA, those of a DAC output by 0.012 mV and those of a least or greatest VCE by 0.95 mV (fast, 3.465 V, -20 C, where the time points fall differently on the peaks of the ripple at twice the LO).

## CPU time

One ngspice thread a run, extracted core and every other block on the schematic. Analysis time comes from ngspice's own count in each log of the sign-off run that `.ci/run` made on a clean clone of commit 13c1b07, with 8 runs sharing 8 cores. The benches took up to 28 % more CPU than in the run of commit 1ab7232 with the same time points (the DAC bench 1 % more, headroom 5 %, compression 22 %, and the mixer bench the same 23,369 to 24,265 points in 97 to 143 s against 84 to 112 s), so the machine ran slower that day. The rows of the whole, mixer, compression, lo_drive, headroom, dac and noise benches come instead from the `signoff sim` runs of the settled benches (see the settled figures), at most two of them side by side on a machine shared with other runs, and the compression, lo_drive and dac rows give ngspice's elapsed time for the whole deck, because its analysis count covers only the last run of a deck.

| Bench | Simulated | CPU a run | Accepted time points | Runs in CI |
|---|---|---|---|---|
| whole | 163.5 ns, LO on for the last 43.5 ns | 573 s at typical, nominal (`signoff sim` of commit 56833ac) | 130,900 | 3 nominal and 15 mismatch |
| mixer | 167 ns, LO on for the last 7 ns, trapezoidal steps | 106 to 131 s (`signoff sim` of commit 56833ac) | 27,800 to 28,800 | 5, and 4 in the core configuration |
| compression | two runs of 167 ns | 305 s in all, 156 s for the run at -22 dBm | 40,200 at -22 dBm | 1 |
| lo_drive | two runs of 167 ns | 286 s in all, 131 s for the run at half LO | 36,100 at half LO | 1 |
| headroom | 167 ns, trapezoidal steps | 100 to 135 s (`signoff sim` of commit 56833ac) | 28,700 to 29,700 | 12 |
| dac | three runs of 165 ns, one a code, trapezoidal steps | 70 to 224 s elapsed in all (CI run of commit aeeae52); 306 to 330 s with gear steps before | 15,400 to 15,500 for the last code | 3, and 3 more for the planted fault |
| comparator | 60 ns | 21 to 27 s | | 45 |
| noise | 167 ns and four .noise points | 142 to 163 s elapsed a run, from its log (its analysis count covers only the .noise part) | | 3 |
| startup | 2.3 us | 5 to 7 s wall a run, from its run folder's file times | | 3 |
| stability | .ac and two operating points a loop | under 1.1 s a loop | | 3 |
| record-linearity, record-lo | the fit at three corners, 46 or 13 model runs a corner, and three or two mixer bench points a corner | 33 and 25 CPU minutes, 12 and 11 minutes wall (first runs of the targets, on the fit of commit 8301761) | | outside CI |
| record-calibration | the fit, 150 comparator samples, 615 model draws of 40 ns through d_cosim | 918 s of ngspice CPU for the draws, 346 s wall on 3 workers; the fit and the samples about 15 minutes wall on 8 cores (commit 63848d6) | | outside CI |
| model | block runs (operating points, DC sweeps, .ac, a 5 ns LO run from the operating point), the mixer bench and the model's 8 ns run | 229 to 257 s a corner, of which the mixer bench 126 to 136 s, the LO run 79 to 94 s, the other block runs 20 to 35 s and the model 0.3 s (`signoff sim` of commit e9c6671, three corners side by side on a machine shared with other runs) | | 3, and 1 more for the planted fault |
| powerup | 120 ns, no LO | 20 to 30 s (23 s alone at slow), from signoff sim of commit 8577c0d with 20 draws a corner at -j 2; 8 to 58 s in the CI run of commit aeeae52 | 7,700 | 3 nominal and 60 mismatch |

The 90 ns of power-up added before the LO cost the mixer bench about a fifth more time points (27,800 to 28,800 against 23,400 to 24,300), and the dac bench, which now powers up once for each code, about twice its points (about 84,000 against 39,500 to 40,700). The whole bench's two-period offset windows added 6 ns with the LO running, about 8 to 15 % of its points against the CI run of commit 13c1b07. The whole bench misses the 6 CPU minute aim at typical by 57 to 77 % on that machine, and by about 45 % in the run of commit 1ab7232. The 20 ns of bias settling before the LO added about 1 % of time points. Before the gain window grew from one to two IF periods it took 466 to 596 s in CI (commit 4671119). The looser step control for the search met the aim (274 to 327 s at typical in the CI run of commit a94ec52) but read the offset of mismatch draws wrong (see the benches above).

| CI phase | Wall time, commit 13c1b07 | Wall time, commit aeeae52 | Wall time, commit 7c3baf0 | Wall time, commit 64dc290 |
|---|---|---|---|---|
| Set-up, the SAR library, the layout and the probes | 19 s | about 40 s | about 12 s | about 28 s, with the model compiled |
| Sign-off runs of the models configuration | 2037 s | 2756 s | 2629 s | 2834 s |
| Its planted fault | 188 s | 291 s | 283 s | 328 s, two faults |
| The core configuration, DRC, LVS, extraction, runs and fault | 102 s | 235 s | 131 s | 158 s |
| The tests | 84 s | 302 s | 206 s (141 tests) | 216 s (190 tests) |
| All of `.ci/run` | 40.5 min | 60 min | 54.4 min | 59.4 min |

The phases come from a time stamp on each line of the run's output. The run of commit 64dc290 had the machine to itself and ended SIGNOFF OPEN for the models configuration, with only the logic benches and the flow failing, all of them pending, and SIGNOFF PASS for the core. In it the model bench took 265 to 288 CPU s a corner by its own count (the mixer bench 134 to 152 s and the LO run 85 to 112 s of that), and the whole bench 662 to 835 s of analysis time a run. The model, its fault and the tests added about 5 minutes against the run of commit 7c3baf0, and the run is within the 70 minute bound and over the 30 minute aim. The run of commit 7c3baf0 had the machine to itself and ended SIGNOFF OPEN for the models configuration, with only pending items failing, and SIGNOFF PASS for the core; in it the whole bench took 658 to 866 s of analysis time a run and the power-up bench 23 to 39 s (ngspice's counts in the run logs). It is within the 70 minute bound and over the 30 minute aim; the models configuration alone takes 44 minutes. The run of commit aeeae52 shared the machine with the offset record at the lowest priority, and its last 8 minutes with a second CI run, so its times are an upper bound; in it the whole bench took 540 to 951 s a run. It ended SIGNOFF FAIL on the two power-up draws that stop, now in the pending list. The set-up time is that of a machine whose packages were already installed. The run on commit a94ec52, with the search at trtol 70, took 30.1 minutes, with the models configuration's runs at 1424 s, and the run on commit 1ab7232 took 38.1 minutes.

### Where the whole bench's time goes

Scratch copies of the typical run of the CI run of commit 06cb419 (extracted core, LO at 100 ns), stopped at 106 ns, with one ngspice thread each, unless a full run is named.

- **Each Newton iteration.** A perf profile gives 43 % of the samples to the PSP model's evaluation and 19 % to libm, whose pow, log and exp calls come mostly from that evaluation. With the 81 MOS instances of level_up and the DAC taken out of a copy, the time per iteration fell by 36 %, so the 141 MOS instances take about 63 % of each iteration, some 0.45 % of the run each. Factor and solve take 16 %, and KLU saved about 4 % of the run.
- **Each time point.** A point takes 3.5 iterations, and 28 % of the points tried are rejected by the truncation error check. itl4 = 20, vntol = 1e-5 and xmu = 0.45 changed neither; abstol = 1e-9 cut the iterations by 5.5 % with the same points.
- **The step.** The run accepts about 2,800 points a nanosecond while the LO runs alone, 3,000 with the RF too and 64 before the LO. The step is set by the truncation error of charges and fluxes under chgtol (1e-14 C), whose floor at the header's reltol of 1e-4 is 1e-18 C. Accepted points of the short copy against chgtol: 23,108 at 1e-14, 22,135 at 2e-14, 20,775 at 3e-14, 19,093 at 5e-14, 17,261 at 1e-13, 13,745 at 3e-13 and 11,237 at 1e-12. With the match's 200 pH series inductors shorted the copy took 17,947 points, and with its 1 nH bias chokes shorted 20,912. 2 pF on the core loads or 1 pF on the IF outputs changed nothing, and taking out level_up and the DAC changed the points by 4 %. The LO leaking into the RF match and the core's own charges set the step, and they are what carries the gain and the LO self-mixing offset.
- **A looser charge tolerance, full runs.** Against the sign-off setting and a tighter step control (trtol 3):

| Full run | chgtol 1e-14, trtol 7 (sign-off) | trtol 3 | chgtol 3e-14 | chgtol 5e-14 | chgtol 1e-13 |
|---|---|---|---|---|---|
| typical, nominal: gain, code, offsets before and after | 12.759 dB, 30, 4.68 and 2.87 mV | | | | 12.751 dB, 30, 4.62 and 2.93 mV |
| typical, first draw: gain, code, offsets | 12.794 dB, 5, 105.72 and 2.82 mV | 12.840 dB, 5, 105.69 and 2.85 mV | | | 12.789 dB, 5, 105.52 and 3.04 mV |
| slow, nominal: gain | 10.595 dB | 10.654 dB | 10.573 dB | 10.525 dB | 10.424 dB |
| fast, first draw: code, offsets | 7, 106.26 and 1.12 mV | 7, 104.79 and 2.67 mV | 7, 107.35 and 0.01 mV | 6, 108.29 and 3.53 mV | 6, 109.59 and 2.20 mV |
| fast, first draw: accepted points | 120,324 | 167,430 | 106,151 | 97,598 | 85,553 |

chgtol = 1e-13 cuts the points by 30 %, brings the nominal run at typical to 341 s with six runs side by side, and passes the check for a change that saves time (gain 0.008 dB lower, the same code, offsets within 0.06 mV), but the draws at typical still take 371 s, the slow gain reads 0.17 dB lower (0.23 dB under trtol 3), and the fast corner's first draw ends one code away. The sign-off setting itself is 0.06 dB and 1.5 mV from trtol 3, and no charge tolerance within that spread saves more than about 15 % of the points. At trtol 3 the slow corner's first draw stopped at 29 ns with a time step too small on the tail cascode npn, so the tighter setting is no safer. The schedule has about 1 ns left, and the bias settling now costs 1 %. On the slower machine of the CI run of commit 13c1b07 the same 30 % would leave the typical runs at 395 to 445 s. The 6 minute aim would need about a third fewer MOS instances, a shorter search, or a looser accuracy than the sign-off's own. The whole bench stays at chgtol 1e-14 and trtol 7.
