# Design notes

These notes keep what we learned while building the first cut of Slarim on transistors: every design failure with its cause and fix, and the CPU time of the benches. Figures name the bench and the run that made them. All of them come from the schematic, since nothing is drawn yet.

## Design failures

### Core and match

- **Core conversion loss.** The first core lost 8 dB from RF base to load at 122.5 GHz, where the plan booked 2 dB (mixer transient with ideal bias sources, typical). The base resistance of an Nx=1 npn13G2 (about 116 ohm) is comparable to the reactance of its base-emitter capacitance at 122.5 GHz, and a sine LO switches the quads slowly. Nx=2 for the RF pair halves the base resistance but lowers the input impedance, so the series-inductor match gave less, and Nx=2 quads were slower at 0.75 mA (-9.3 dB core). We kept Nx=1 throughout and took the loss. The whole mixer still reaches 9.0 dB at typical and 8.0 dB at slow (mixer bench, sign-off run).
- **Input impedance probe.** The first AC probe of the RF base drove one side with the other floating and read -14 - j213 ohm, a negative real part from the capacitive emitter node. Driving both bases in antiphase gives the half-circuit value, 72 - j160 ohm, which sized the 200 pH series inductors.
- **Headroom.** The I quad fell to 0.39 to 0.43 V collector-emitter at 3.135 V and -20 C (headroom bench, three process corners). The LO swing at the quad bases is 0.25 V a side rather than 0.2 V, and the buffer's level shift and the full DAC current put 0.2 V on the loads. The I row base moved to vcc - 0.15 V, the Q row base nearer the RF level, and the tail resistors from 66 to 35 ohm. The row is now met at ss and still missed at tt and ff, where the tail current is 13% and 29% high at -20 C. The record is in the attempts folder, and the row stands in the pending list.

### Bias

- **NMOS follower for the RF base level.** Body effect pushed its gate drive to 1.29 V at slow, which put the replica PMOS in triode and cut the replica current by 18%. An npn follower with a diode-connected npn in its collector replaced it.
- **Mirror ratios.** PMOS of different density and degeneration on one gate broke the ratios, and the replica ran at 620 uA. Every mirror PMOS now has 4 uA/um, L = 1 um and 0.15 V of degeneration.
- **Slow power-up.** A 10 ns supply ramp took 160 to 220 ns to settle, from about 3 pF of hv gate on the mirror node behind heavy degeneration, a weak start-up pull-up and the replica loop slewing a 4 pF cap. The core current went to 80 uA, the degeneration to 0.15 V and the cap to 1.5 pF, and the pull-up was made stronger. It settles in 37 to 50 ns.
- **Replica density.** The replica was sized for an Nx=2 RF pair and ran at 0.3 of the density of the Nx=1 devices, so the RF emitters sat 60 to 80 mV low. It now carries 825 uA, 0.55 of the RF density.
- **Self-heating stall.** The Nx=1 diode in the follower collector stopped the headroom bench at ss, 3.465 V and 85 C with a NaN in the temperature limiting of the VBIC model, 70 ns into the run. An Nx=2 diode runs through.
- **Start-up bench mismatch.** The started-state reference first used a second copy of the bias, which drew its own mismatch, so seed 2 printed no settle time. Both analyses now run on the same instances.

### IF buffer and DAC

- **Buffer pair saturation.** With the pair bases tied to the core loads, the pair fell to 0.37 V collector-emitter at slow, -20 C, 167 mV input and code 0. A 0.28 V level shift (1.4 kohm rppd and a 200 uA sink on each side) fixed it, at the cost of 0.2 mA on each core load.
- **Buffer gain.** 300/100 ohm with Nx=2 gave 1.88 instead of 2.9, from the device's own emitter resistance and high injection at 1 mA. More emitter area and 95/340 ohm give 2.42 (7.4 dB).
- **DAC reference settling.** Units of four w=1u l=2u devices put 2.2 pF of gate on dac_ref, which took 215 ns to settle, and 252 devices slowed every transient. Single w=0.25u l=2u units settle in 19 ns and hold their ratio within 1% over corners.
- **Buffer offset.** One large pair device a side gave 24 mV rms untrimmed, because the kit draws 10% emitter area per instance whatever Nx. Four Nx=1 instances a side give 12 mV rms.
- **Compression and follower voltage.** 80 ohm degeneration compressed by 0.29 dB at 168 mV, so it went to 95 ohm. A follower then reached 1.355 V, and its collector resistor was set to 160 ohm (1.31 V).

### Comparator, shifters and logic

- **Clock gate.** A 1.2 V gate ahead of the clock shifter took 650 ps, since the hv PMOS is weak at 1.2 V. clk OR NOT busy is now formed in the shifter's own input devices.
- **Comparator offset.** A StrongARM sized for matching alone reached 4.3 to 12 mV sigma, from the kit's per-instance spread of W and L, and its large pair could not precharge in time. A resistor-loaded NMOS preamp (gain about 10, 0.34 mA) now sits ahead of a small StrongARM, for 1.5 mV sigma.
- **Latch hysteresis.** A NAND latch on the StrongARM outputs gave an apparent +29 mV offset, because its input capacitance depends on its state. Equal inverters now drive a NOR latch.
- **Precharge memory.** 1 um precharge devices left a memory of the last decision. Larger devices and PMOS shorts between the sides removed it.
- **Decision delay.** cmp arrived 0.86 ns after the clock edge at typical. Wider output inverters, latch and level_down devices bring it to 0.72 ns at typical and 0.84 to 0.91 ns at slow.
- **Library name.** vlnggen writes a hidden library when given only .sv files, so the wrapper is copied as sar_cosim.v and read with -sv.

### Benches and tools

- **Operating point.** The operating point of the whole analog top failed to converge in some runs (tt, 85 C, 3.465 V, and after small changes at 27 C), with NaN from the start. Every transient bench now powers up from 0 V through a 10 ns supply ramp and starts the LO and RF at 70 ns, like the whole bench.
- **Event-driven instances halve the time step.** Any XSPICE bridge or d_cosim instance in a deck doubles the accepted time points of the analog solution (985 against 470 on a small RC deck with a 61 GHz source). The whole bench pays for it during the 45 ns with the LO running.

## CPU time

One ngspice thread a run, typical corner, schematic. Transient analysis time comes from ngspice's own count in each log.

| Bench | Simulated | CPU a run | Runs in CI |
|---|---|---|---|
| whole | 145 ns, LO on for the last 45 ns | 1420 to 1650 s (about 356,000 accepted time points) | 3 nominal and 15 mismatch |
| mixer | 77 ns | 179 s | 3, and 3 more for the planted fault |
| compression | two runs of 77 ns | about 390 s | 1 |
| lo_drive | two runs of 77 ns | about 340 s | 1 |
| headroom | 77 ns | 209 s | 9 |
| dac | 79 ns | 193 s | 3 |
| comparator | 60 ns | 17 to 21 s | 45 |
| startup | 2.3 us | 1.3 s | 3 |
| noise | 77 ns and four .noise points | the transient as the mixer's, and 0.4 s a .noise point (run outside sign-off) | 3 |

The figures come from the sign-off run of the first cut, with every core busy, except startup and comparator, which come from single runs of their own.

The whole bench runs far over 5 CPU minutes. The 61 GHz LO forces time steps of about 0.24 ps for the 45 ns it runs, and the XSPICE bridges and d_cosim double the number of accepted time points on top (see above). The device loads take about 80% of the analysis time: 188 PSP MOS, 41 VBIC npn and 40 rppd, every one through its compiled model. The sign-off run therefore takes well over an hour on 8 cores, against the 30 minute aim.
