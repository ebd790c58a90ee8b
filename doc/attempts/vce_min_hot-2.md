# vce_min_hot, attempt 2

The headroom bench was run at 3.135 V and 85 C, and at 3.135 V and -20 C for the vce_min row, at typical, slow and fast, with full LO, -22 dBm RF and DAC code 0, trapezoidal steps, the extracted core and every other block on the schematic. The runs were made with `signoff sim` outside CI, together with the mixer bench at the same corners.

## Change

- The I row is pulled down through its 0.81 kohm resistor by a steep current, eight times the difference of a PTAT current and a flat one, which cancel near -20 C. At typical and 3.135 V it draws about 8, 66 and 140 uA at -20, 27 and 85 C, and the I row sits 0.14, 0.19 and 0.25 V below vcc (operating point of the bias with its loads).
- The Q row moved from 0.41 to 0.415 of the way up from the RF level, which gives back to the RF pair some of what the lower I row takes.
- The RF replica resistor went from 0.84 to 0.86 kohm, which raises bias_rf by about 15 mV and gives the tails the same.
- Every deck with the LO now puts a breakpoint at the LO and RF starts. With the raised bias_rf the headroom bench at slow, 3.135 V and 85 C stopped on the step into the LO start with a NaN in the self-heating of the RF follower. A 2.7 kohm follower collector resistor did not help, and the breakpoint did (scratch runs). With the earlier bias the breakpoint leaves the mixer gain at typical unchanged (12.4787 dB both ways).

## After

| Condition | Corner | I quad | Q quad | RF pair | Tails | Least |
|---|---|---|---|---|---|---|
| 3.135 V, 85 C | typical | 0.517 V | 0.578 V | 0.584 V | 0.526 V | 0.517 V |
| 3.135 V, 85 C | slow | 0.547 V | 0.631 V | 0.618 V | 0.549 V | 0.547 V |
| 3.135 V, 85 C | fast | 0.508 V | 0.539 V | 0.529 V | 0.512 V | 0.508 V |
| 3.135 V, -20 C | typical | 0.543 V | 0.527 V | 0.565 V | 0.559 V | 0.527 V |
| 3.135 V, -20 C | slow | 0.574 V | 0.559 V | 0.609 V | 0.574 V | 0.559 V |
| 3.135 V, -20 C | fast | 0.529 V | 0.520 V | 0.525 V | 0.554 V | 0.520 V |

The row is met at every corner, and vce_min stays met. The fast corner keeps 8 mV of margin when hot and 20 mV when cold, and the four rows of the stack are within 30 mV of each other there, so little is left to trade between them.

With this change the mixer gain moved from 12.48 to 12.35 dB at typical and from 6.89 to 6.55 dB at slow and 85 C (the gain_slow_hot row, at least 6 dB). The earlier figures come from the sign-off run of the last CI, and which of the three parts of the change costs the gain was not run apart.
