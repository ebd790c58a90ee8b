# vce_min, attempt 2

The headroom bench was run with `signoff sim` at the row's condition (3.135 V, -20 C) at typical, slow and fast, and once at the slow_fast_passives crossing (ss with bcs passives and HBT), with full LO, -22 dBm RF and DAC code 0. The core was the extracted layout and every other block the schematic.

## Change

- The core tails carry a PTAT current. A copy of the PTAT leg feeds an Nx=1 reference at half the tail current with twice the emitter resistor, so the reference runs at the tails' own density, and an npn cascode from bias_rf holds its collector at the tail collector level. The tail current at -20 C fell from 3.38 to 2.66 mA at tt and from 3.87 to 2.97 mA at ff.
- The IF buffer tail and level shift are PTAT, so the shift current drawn from the core loads is lower when cold.
- The DAC unit current fell from 8.3 to 4.9 uA, because the buffer gain rose from 2.4 to 4. The whole DAC current on one load at code 0 is about 0.3 mA against 0.52 mA.
- The Q row base moved from 0.38 to 0.41 of the way from the RF level to the I level (divider 5.92 and 4.08 kohm). With less tail current the RF pair became the tightest device at ff, on the peaks of the -22 dBm RF swing.

## After

| Corner | Least VCE | Device | Core tail current |
|---|---|---|---|
| typical | 0.541 V | I quad (xq9) | 2.66 mA |
| slow | 0.557 V | tail (xq11) | 2.38 mA |
| fast | 0.520 V | RF pair (xq2) | 2.97 mA |
| slow_fast_passives | 0.522 V | RF pair (xq2) | 2.93 mA |

The row is met at every corner. The RF pair at ff and with fast passives keeps 20 mV of margin, and the I quad at tt 41 mV.
