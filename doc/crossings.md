# Crossings

The locked corners pair heat with the fast process and bcs passives and HBT, and cold with the slow ones. We ran each block's shortest bench once, outside CI, at the crossings that the specification's ranges allow. The corners are defined in `crossings/crossings.toml`, which includes the sign-off configuration, and `make crossings` runs them. Every figure below, except those of the stability section, comes from one run of `make crossings` on commit 1b971ed (the extracted core, every other block on the schematic, nominal, no mismatch). It took 17.8 minutes on 8 cores.

Those figures were read before the short benches powered up fully (their LO started at 70 ns), so the mixer gain and the DAC LSB at slow read low and every figure of the mixer, headroom and dac sections is of the unsettled benches. `make crossings` has not been re-run with the settled benches, which now start the LO at 160 ns, nor with the power-up bench that it now includes. At the three locked corners the settled figures are in the design notes.

| Corner | Process | Supply | Temperature | res | cap | hbt |
|---|---|---|---|---|---|---|
| slow (slow and cold) | ss | 3.135 V | -20 C | wcs | wcs | wcs |
| fast_hot_low | ff | 3.135 V | 85 C | bcs | bcs | bcs |
| slow_fast_passives | ss | 3.135 V | -20 C | bcs | bcs | bcs |
| fast_slow_passives | ff | 3.465 V | 85 C | wcs | wcs | wcs |
| slow_hbt_hot | sf | 3.135 V | 85 C | wcs | bcs | wcs |
| slow_hbt_hot_ss | ss | 3.3 V | 85 C | bcs | bcs | wcs |
| slow_hbt_hot_tt | tt | 3.135 V | 85 C | typ | typ | wcs |
| fast_cold_high | fs | 3.465 V | -20 C | bcs | wcs | bcs |

A bench whose rows carry their own supply or temperature (gain_slow_hot at 85 C, gain_fast_low at 3.135 V, the headroom rows) runs at the corner's process and passives with those conditions.

## Mixer gain

Limit 6 dB, mixer bench at the reset code.

| Corner | At the corner | At 85 C | At 3.135 V |
|---|---|---|---|
| slow | 9.06 dB | 6.55 dB | 9.06 dB |
| fast_hot_low | 13.24 dB | 13.24 dB | 13.24 dB |
| slow_fast_passives | 16.43 dB | 13.12 dB | 16.43 dB |
| fast_slow_passives | 7.59 dB | 7.59 dB | 6.83 dB |
| slow_hbt_hot | 6.75 dB | 6.75 dB | 6.75 dB |
| slow_hbt_hot_ss | 6.35 dB | 6.35 dB | 5.92 dB |
| slow_hbt_hot_tt | 6.53 dB | 6.53 dB | 6.53 dB |
| fast_cold_high | 16.89 dB | 13.83 dB | 16.49 dB |

The first cut gave 1.9 dB at slow_hbt_hot and 2.0 dB at slow_hbt_hot_ss. Every run now gets through the LO start. The gain is missed at slow_hbt_hot_ss at 3.135 V, 5.92 dB against 6 dB, where the previous bias gave 6.17 dB. The I row pull that holds the headroom when hot costs 0.17 dB there: the same run gives 6.09 dB with the pull removed, 5.87 dB with the Q row back at 0.41, 5.96 dB with the earlier replica resistor and 6.07 dB with all three undone (scratch runs on the same netlist, with the breakpoint at the LO start).

## Headroom

Least and greatest HBT collector-emitter voltage, headroom bench at DAC code 0, full LO and -22 dBm. The limits are 0.5 V and 1.5 V. The locked vce_min row holds 3.135 V and -20 C, the vce_max row 3.465 V at both ends, and the project's own vce_min_hot row 3.135 V and 85 C.

| Corner | Least, 3.135 V, -20 C | Least, 3.135 V, 85 C | Greatest, 3.465 V, -20 C | Greatest, 3.465 V, 85 C |
|---|---|---|---|---|
| slow | 0.559 V | 0.547 V | 1.293 V | 1.293 V |
| fast_hot_low | 0.520 V | 0.508 V | 1.333 V | 1.325 V |
| slow_fast_passives | 0.522 V | 0.4999 V | 1.335 V | 1.329 V |
| fast_slow_passives | 0.557 V | 0.548 V | 1.293 V | 1.286 V |
| slow_hbt_hot | 0.563 V | 0.549 V | 1.288 V | 1.282 V |
| slow_hbt_hot_ss | 0.556 V | 0.539 V | 1.292 V | 1.262 V |
| slow_hbt_hot_tt | 0.555 V | 0.543 V | 1.295 V | 1.276 V |
| fast_cold_high | 0.514 V | 0.498 V | 1.341 V | 1.335 V |

The second part of the target ran the headroom bench at 3.135 V and 85 C at the locked corners: 0.517 V at typical, 0.547 V at slow and 0.508 V at fast, so the vce_min_hot row is met. With bcs passives and HBT the I quad is still the tightest device when hot, at 0.498 V at fast_cold_high and 0.4999 V at slow_fast_passives, against 0.431 and 0.439 V with the previous bias.

## DAC

The window is 3.23 to 4.0 mV for the LSB, and 100 mV or more of reach each way from code 32.

| Corner | LSB | Reach down | Reach up |
|---|---|---|---|
| slow | 3.318 mV | 104.6 mV | 104.4 mV |
| fast_hot_low | 3.734 mV | 118.7 mV | 116.6 mV |
| slow_fast_passives | 3.669 mV | 116.6 mV | 114.5 mV |
| fast_slow_passives | 3.453 mV | 109.6 mV | 108.0 mV |
| slow_hbt_hot | 3.264 mV | 103.1 mV | 102.5 mV |
| slow_hbt_hot_ss | 3.409 mV | 108.3 mV | 106.5 mV |
| slow_hbt_hot_tt | 3.346 mV | 106.0 mV | 104.8 mV |
| fast_cold_high | 3.844 mV | 122.6 mV | 119.5 mV |

The first cut gave 4.03 mV at fast_cold_high. With the breakpoint at the LO start the dac bench now runs at fast_hot_low and slow_hbt_hot_tt too, where it stopped before.

## Comparator and start-up

| Corner | Comparator offset, nominal | Start-up settle |
|---|---|---|
| slow | -0.05 mV | 0.5 ns |
| fast_hot_low | -0.02 mV | 0 ns |
| slow_fast_passives | -0.06 mV | 0 ns |
| fast_slow_passives | -0.09 mV | 0 ns |
| slow_hbt_hot | +0.05 mV | 0 ns |
| slow_hbt_hot_ss | +0.04 mV | 0 ns |
| slow_hbt_hot_tt | +0.03 mV | 0 ns |
| fast_cold_high | -0.21 mV | 0 ns |

The comparator works at every crossing. The comparator_offset row needs 15 mismatch samples, which the crossings do not run.

## Stability

Phase margin of each bias loop, opened at its named net, with the limit at 45 degrees. The stability bench simulates the bias alone on its schematic, with the core tails and the other bias loads as a fixture, so no core is in these runs. The figures come from `signoff sim crossings/crossings.toml stability --corner slow,fast_hot_low,slow_fast_passives,fast_slow_passives,slow_hbt_hot,slow_hbt_hot_ss,slow_hbt_hot_tt,fast_cold_high,typical,fast --samples 0 -j 2` on commit 8577c0d, nominal.

| Corner | Tail loop | Its crossover | Replica loop | Its crossover | Tail current |
|---|---|---|---|---|---|
| typical | 85.7 deg | 778 MHz | 74.3 deg | 94 MHz | 3.18 mA |
| slow | 86.5 deg | 653 MHz | 78.6 deg | 78 MHz | 2.56 mA |
| fast | 84.8 deg | 932 MHz | 71.3 deg | 113 MHz | 4.01 mA |
| fast_hot_low | 85.2 deg | 926 MHz | 74.0 deg | 113 MHz | 4.00 mA |
| slow_fast_passives | 84.4 deg | 1002 MHz | 78.9 deg | 118 MHz | 3.06 mA |
| fast_slow_passives | 88.9 deg | 580 MHz | 71.9 deg | 75 MHz | 3.33 mA |
| slow_hbt_hot | 88.3 deg | 667 MHz | 74.5 deg | 91 MHz | 3.32 mA |
| slow_hbt_hot_ss | 88.3 deg | 736 MHz | 72.2 deg | 109 MHz | 4.05 mA |
| slow_hbt_hot_tt | 88.9 deg | 647 MHz | 74.5 deg | 90 MHz | 3.65 mA |
| fast_cold_high | 85.3 deg | 876 MHz | 74.7 deg | 98 MHz | 3.07 mA |

Both loops run at every corner. Six of the twenty loop runs met a singular matrix in an operating point that dynamic gmin stepping then converged (both loops at fast_slow_passives and slow_hbt_hot_ss, the replica loop at slow_fast_passives and the tail loop at slow_hbt_hot), which the bench counts as a converged operating point. The same command on the bias and stability bench of commit 6ef6442, whose tail loop capacitor was grounded, gave 81.1 to 85.6 degrees for the tail loop and 74.5 to 81.8 degrees for the replica loop at the other eight corners, and stopped at fast_slow_passives and slow_hbt_hot_ss on the recovered warning.

## Open at the crossings

- The mixer gain at slow_hbt_hot_ss and 3.135 V is 5.92 dB against 6 dB.
- The least VCE at 3.135 V and 85 C is 0.498 V at fast_cold_high and 0.4999 V at slow_fast_passives.

These stand in the pending list.
