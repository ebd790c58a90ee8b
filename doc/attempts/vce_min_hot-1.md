# vce_min_hot, attempt 1

The headroom bench was run at 3.135 V and 85 C at typical and fast, with full LO, -22 dBm RF and DAC code 0, trapezoidal steps, the extracted core and every other block on the schematic. The runs were made with `signoff sim` outside CI, and the figure is the least collector-emitter voltage of any npn13G2 over the last 2 ns.

## Change

This is the design that met vce_min at -20 C (attempt 2 of that row). The core tails carry a PTAT current through a reference at their own density, the IF buffer tail is PTAT, and the Q row sits 0.41 of the way from the RF level to the I level. Before it, the mixer and headroom benches stopped at this condition on the step into the LO start, so no figure exists for the first cut.

## After

| Corner | Least VCE | Device |
|---|---|---|
| typical | 0.461 V | I quad, emitter x2 to loadn |
| fast | 0.436 V | I quad, emitter x2 to loadn |

The core tail current at fast, 3.135 V and 85 C is 3.83 mA (mixer bench, same conditions), against 2.97 mA at fast, 3.135 V and -20 C.

The row is missed at both. The PTAT tail that holds the gain when hot puts about 0.9 mA more on the loads at 85 C than at -20 C, and the I quad's base level is fixed at vcc - 0.15 V while its emitters follow the load drop and the LO swing. The next attempt is a row level that follows the load drop, for example an I row base taken from a replica of the load at the tail current.
