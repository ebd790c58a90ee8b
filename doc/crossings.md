# Crossings

The locked corners pair heat with the fast process and bcs passives and HBT, and cold with the slow ones. We ran each block's shortest bench once, outside CI, at the crossings that the specification's ranges allow. The corners are defined in `crossings/crossings.toml`, which includes the sign-off configuration, and `make crossings` runs them. Every figure below, except the typical and fast rows of the stability section, comes from one run of `make crossings` on commit 079a3a6 (the extracted core, every other block on the schematic, nominal, no mismatch), with the settled benches (LO at 160 ns, every figure checked over two half-windows) and the mended power-up bias. It took about 20 minutes on 8 cores.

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
| slow | 10.77 dB | 7.43 dB | 10.77 dB |
| fast_hot_low | 13.63 dB | 13.63 dB | 13.63 dB |
| slow_fast_passives | 17.14 dB | 13.62 dB | 17.14 dB |
| fast_slow_passives | 8.16 dB | 8.16 dB | 7.44 dB |
| slow_hbt_hot | 7.44 dB | 7.44 dB | 7.44 dB |
| slow_hbt_hot_ss | 6.46 dB | 6.46 dB | 6.04 dB |
| slow_hbt_hot_tt | 6.88 dB | 6.88 dB | 6.88 dB |
| fast_cold_high | 17.37 dB | 14.21 dB | 17.12 dB |

Every run gets through the LO start, and the gain is met at every crossing. The least is 6.04 dB at slow_hbt_hot_ss at 3.135 V, where the unsettled bench read 5.92 dB on commit 1b971ed: the tails there carry 4.01 mA once settled.

## Headroom

Least and greatest HBT collector-emitter voltage, headroom bench at DAC code 0, full LO and -22 dBm. The limits are 0.5 V and 1.5 V. The locked vce_min row holds 3.135 V and -20 C, the vce_max row 3.465 V at both ends, and the project's own vce_min_hot row 3.135 V and 85 C.

| Corner | Least, 3.135 V, -20 C | Least, 3.135 V, 85 C | Greatest, 3.465 V, -20 C | Greatest, 3.465 V, 85 C |
|---|---|---|---|---|
| slow | 0.565 V | 0.537 V | 1.347 V | 1.339 V |
| fast_hot_low | 0.526 V | 0.509 V | 1.388 V | 1.417 V |
| slow_fast_passives | 0.527 V | 0.507 V | 1.398 V | 1.425 V |
| fast_slow_passives | 0.567 V | 0.539 V | 1.337 V | 1.330 V |
| slow_hbt_hot | 0.567 V | 0.540 V | 1.342 V | 1.334 V |
| slow_hbt_hot_ss | 0.557 V | 0.534 V | 1.318 V | 1.300 V |
| slow_hbt_hot_tt | 0.562 V | 0.537 V | 1.329 V | 1.316 V |
| fast_cold_high | 0.525 V | 0.505 V | 1.393 V | 1.421 V |

The second part of the target ran the headroom bench at 3.135 V and 85 C at the locked corners: 0.519 V at typical, 0.537 V at slow and 0.509 V at fast, so the vce_min_hot row is met. The least VCE when hot is met at every crossing, 0.505 V at fast_cold_high and 0.507 V at slow_fast_passives, where the unsettled bench read 0.498 and 0.4999 V. The greatest VCE is now the RF follower's, 1.425 V at slow_fast_passives, 3.465 V and 85 C, since its collector resistor went from 3 to 2 kohm for the power-up (the design notes); it was 1.335 V on commit 1b971ed, on the core.

## DAC

The window is 3.23 to 4.0 mV for the LSB, and 100 mV or more of reach each way from code 32.

| Corner | LSB | Reach down | Reach up |
|---|---|---|---|
| slow | 3.606 mV | 115.4 mV | 111.8 mV |
| fast_hot_low | 3.862 mV | 123.6 mV | 119.7 mV |
| slow_fast_passives | 3.825 mV | 122.4 mV | 118.5 mV |
| fast_slow_passives | 3.620 mV | 115.9 mV | 112.2 mV |
| slow_hbt_hot | 3.534 mV | 113.1 mV | 109.6 mV |
| slow_hbt_hot_ss | 3.532 mV | 113.0 mV | 109.5 mV |
| slow_hbt_hot_tt | 3.541 mV | 113.3 mV | 109.8 mV |
| fast_cold_high | 3.928 mV | 125.8 mV | 121.7 mV |

Settled, with each code held from power-up and the DAC reference 3 % smaller than on commit 1b971ed, the LSB stays inside its window at every crossing, with 0.07 mV left at fast_cold_high.

## Comparator, start-up and power-up

| Corner | Comparator offset, nominal | Start-up settle | Power-up tail current at the LO start | Its drift between halves |
|---|---|---|---|---|
| slow | -0.05 mV | 0.7 ns | 2.53 mA | 0.48 % |
| fast_hot_low | -0.02 mV | 0 ns | 3.96 mA | 0.20 % |
| slow_fast_passives | -0.06 mV | 0 ns | 3.03 mA | 0.21 % |
| fast_slow_passives | -0.09 mV | 0 ns | 3.30 mA | 0.35 % |
| slow_hbt_hot | +0.05 mV | 0 ns | 3.29 mA | 0.50 % |
| slow_hbt_hot_ss | +0.04 mV | 0 ns | 4.01 mA | 0.23 % |
| slow_hbt_hot_tt | +0.03 mV | 0 ns | 3.61 mA | 0.35 % |
| fast_cold_high | -0.21 mV | 0 ns | 3.05 mA | 0.14 % |

The comparator works at every crossing. The comparator_offset row needs 15 mismatch samples and the powerup row 20, which the crossings do not run; the power-up bench runs nominal here, and starts and settles within 1 % at every crossing.

## Stability

Phase margin of each bias loop, opened at its named net, with the limit at 45 degrees. The stability bench simulates the bias alone on its schematic, with the core tails and the other bias loads as a fixture, so no core is in these runs. The crossings come from the make crossings run above, typical and fast from `signoff sim signoff/slarim.toml stability --corner typical,slow,fast` on the same bias but with the start-up's sense device at 8 um rather than 16 um, which moves only the start node (its slow row agrees with the crossings run within 0.01 degrees).

| Corner | Tail loop | Its crossover | Replica loop | Its crossover | Tail current |
|---|---|---|---|---|---|
| typical | 85.6 deg | 774 MHz | 85.3 deg | 34 MHz | 3.18 mA |
| slow | 86.4 deg | 649 MHz | 87.5 deg | 28 MHz | 2.56 mA |
| fast | 84.8 deg | 928 MHz | 84.2 deg | 42 MHz | 4.01 mA |
| fast_hot_low | 85.1 deg | 922 MHz | 86.0 deg | 41 MHz | 4.00 mA |
| slow_fast_passives | 84.3 deg | 998 MHz | 88.5 deg | 42 MHz | 3.06 mA |
| fast_slow_passives | 88.8 deg | 577 MHz | 83.8 deg | 28 MHz | 3.33 mA |
| slow_hbt_hot | 88.1 deg | 664 MHz | 86.0 deg | 34 MHz | 3.32 mA |
| slow_hbt_hot_ss | 88.2 deg | 732 MHz | 84.7 deg | 41 MHz | 4.05 mA |
| slow_hbt_hot_tt | 88.7 deg | 644 MHz | 86.0 deg | 33 MHz | 3.65 mA |
| fast_cold_high | 85.2 deg | 872 MHz | 85.2 deg | 35 MHz | 3.07 mA |

Both loops run at every corner. With the replica loop's capacitor at 4.5 pF rather than 1.5 pF its crossover fell from 75 to 118 MHz to 28 to 42 MHz and its margin rose from 71.3 to 78.9 degrees to 83.8 to 88.5 degrees (the earlier figures from commit 8577c0d).

## Open at the crossings

Nothing. Every row that the crossings run is met at every crossing in this run.
