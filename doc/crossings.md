# Crossings

The locked corners pair heat with the fast process and bcs passives and HBT, and cold with the slow ones. We ran each block's shortest bench once, outside CI, at the crossings that the specification's ranges allow. The corners are defined in `crossings/crossings.toml`, which includes the sign-off configuration, and `make crossings` runs them. Every figure below comes from one run of `make crossings` on commit 658c9ba (the extracted core, every other block on the schematic, nominal, no mismatch), except the stability bench, which was run on its own on the same commit with the same corners (`signoff sim crossings/crossings.toml stability`), because the target had not listed it yet.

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
| slow | 9.49 dB | 6.89 dB | 9.49 dB |
| fast_hot_low | 13.47 dB | 13.47 dB | 13.47 dB |
| slow_fast_passives | 16.58 dB | 13.35 dB | 16.58 dB |
| fast_slow_passives | 7.85 dB | 7.85 dB | 7.15 dB |
| slow_hbt_hot | 7.07 dB | 7.07 dB | 7.07 dB |
| slow_hbt_hot_ss | stopped | stopped | 6.17 dB |
| slow_hbt_hot_tt | 6.82 dB | 6.82 dB | 6.82 dB |
| fast_cold_high | 16.99 dB | 14.02 dB | 16.62 dB |

The first cut gave 1.9 dB at slow_hbt_hot and 2.0 dB at slow_hbt_hot_ss. The gain is now met wherever the bench runs. At slow_hbt_hot_ss (3.3 V and 85 C) the run stopped at 70 ns, on the step into the LO start, with "Timestep too small" and a NaN in the self-heating of the RF follower. The design notes describe this failure.

## Headroom

Least and greatest HBT collector-emitter voltage, headroom bench at DAC code 0, full LO and -22 dBm. The limits are 0.5 V and 1.5 V. The locked vce_min row holds 3.135 V and -20 C, the vce_max row 3.465 V at both ends, and the project's own vce_min_hot row 3.135 V and 85 C.

| Corner | Least, 3.135 V, -20 C | Least, 3.135 V, 85 C | Greatest, 3.465 V, -20 C | Greatest, 3.465 V, 85 C |
|---|---|---|---|---|
| slow | 0.557 V | 0.516 V | 1.314 V | 1.347 V |
| fast_hot_low | 0.520 V | 0.436 V | 1.353 V | 1.392 V |
| slow_fast_passives | 0.522 V | 0.439 V | 1.354 V | 1.393 V |
| fast_slow_passives | 0.557 V | 0.514 V | 1.314 V | 1.346 V |
| slow_hbt_hot | 0.558 V | 0.522 V | 1.309 V | 1.339 V |
| slow_hbt_hot_ss | 0.544 V | stopped | 1.312 V | 1.327 V |
| slow_hbt_hot_tt | 0.551 V | 0.524 V | 1.315 V | 1.338 V |
| fast_cold_high | 0.520 V | 0.431 V | 1.360 V | 1.401 V |

The second part of the target ran the headroom bench at 3.135 V and 85 C at the locked corners: 0.461 V at typical, 0.516 V at slow and 0.436 V at fast. The least VCE when hot at low supply is missed wherever the passives or the process are fast, by up to 69 mV, on the I quad. The vce_min_hot row holds the case and stands in the pending list with its first attempt recorded.

## DAC

The window is 3.23 to 4.0 mV for the LSB, and 100 mV or more of reach each way from code 32.

| Corner | LSB | Reach down | Reach up |
|---|---|---|---|
| slow | 3.396 mV | 107.5 mV | 106.5 mV |
| fast_hot_low | stopped | | |
| slow_fast_passives | 3.720 mV | 118.4 mV | 115.9 mV |
| fast_slow_passives | 3.511 mV | 111.6 mV | 109.6 mV |
| slow_hbt_hot | 3.339 mV | 105.7 mV | 104.6 mV |
| slow_hbt_hot_ss | 3.461 mV | 110.1 mV | 107.9 mV |
| slow_hbt_hot_tt | stopped | | |
| fast_cold_high | 3.879 mV | 123.9 mV | 120.5 mV |

The first cut gave 4.03 mV at fast_cold_high. The dac bench still uses gear steps, and it stopped at fast_hot_low and slow_hbt_hot_tt on the step into the LO start, like the mixer bench before it moved to trapezoidal steps.

## Comparator, start-up and stability

| Corner | Comparator offset, nominal | Start-up settle | Least phase margin |
|---|---|---|---|
| slow | -0.05 mV | 0 ns | 80.6 deg |
| fast_hot_low | -0.02 mV | 0 ns | 76.1 deg |
| slow_fast_passives | -0.06 mV | 0 ns | 80.9 deg |
| fast_slow_passives | -0.09 mV | 0 ns | stopped |
| slow_hbt_hot | +0.05 mV | 0 ns | 76.5 deg |
| slow_hbt_hot_ss | +0.04 mV | 0 ns | stopped |
| slow_hbt_hot_tt | +0.03 mV | 0 ns | 76.5 deg |
| fast_cold_high | -0.21 mV | 0 ns | 77.3 deg |

The comparator works at every crossing. The comparator_offset row needs 15 mismatch samples, which the crossings do not run. The stability bench stopped at two crossings, where the operating point of one opened loop met a singular matrix before gmin stepping converged, and the bench counts that as a failed run.

## Open at the crossings

- The step into the LO start stops the mixer bench at slow_hbt_hot_ss, the headroom bench there at 3.135 V and 85 C, and the dac bench at fast_hot_low and slow_hbt_hot_tt.
- The least VCE at 3.135 V and 85 C is 0.431 to 0.439 V with fast process or passives.
- The stability bench stops at fast_slow_passives and slow_hbt_hot_ss.

These stand in the pending list.
