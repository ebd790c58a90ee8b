# vce_min, attempt 1

The headroom bench was run at the row's condition (3.135 V, -20 C) on the three process corners, on the schematic, with full LO, -22 dBm RF and DAC code 0. The runs were made outside CI on a scratch copy of the netlist, and the figures are the least collector-emitter voltage of any npn13G2 over the last 2 ns.

## Before

| Process | Least VCE | Device | Core tail current |
|---|---|---|---|
| ss | 0.432 V | I quad, off half-cycle | 2.94 mA |
| tt | 0.407 V | I quad | 3.27 mA |
| ff | 0.389 V | I quad | 3.70 mA |

The Q quad sat at 0.47 to 0.49 V and the tails at 0.48 to 0.49 V, while the RF pair had 0.67 to 0.69 V. The LO swing at the quad bases is 0.25 V a side, more than the 0.2 V of the budget, and the buffer's level shift and the full DAC current put 0.2 V on the load, against 0.15 V.

## Change

- The I row base level moved from vcc - 0.05 V to vcc - 0.15 V (rppd above the divider, 284 to 810 ohm).
- The Q row level moved from 0.48 to 0.38 of the way from the RF level to the I level, taking room from the RF pair.
- The tail emitter resistors went from 66 to 35 ohm, with the bias reference resistor scaled to keep 1.5 mA.
- A smaller LO coupling cap (110 fF against 150 fF) was tried as well and gave only 10 mV, so it was not kept.

## After

| Process | Least VCE | Device | Core tail current |
|---|---|---|---|
| ss | 0.506 V | I quad | 3.02 mA |
| tt | 0.476 V | I quad | 3.38 mA |
| ff | 0.457 V | I quad | 3.87 mA |

The row is met at ss and still missed at tt and ff. What is left comes from the tail current at -20 C, which is 13% high at tt and 29% high at ff because the bias mixes a VBE/R share into the tail reference to hold the three nominal corners within 2%. Each 0.1 mA of tail current costs about 9 mV on the load and more through the quad VBE. The next attempt is a tail reference that is flat in temperature at every process corner.
