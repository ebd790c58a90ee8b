# model_gain, attempt 2

Scratch fits at typical with the model bench's own functions on the netlist and header of attempt 1's run (commit 8301761, extracted core), with the model compiled by OpenVAF.

## Change

The RF pair's transconductance is its collector current at 122.5 GHz, read through 0 V sources in the RF collectors, in the floating count. The RF collector node carries 122.5 GHz alone, so its share became a constant of that transconductance, and the nodes between the two rows got one pole, fitted to a current injected across them at 61.5, 122.5 and 183.5 GHz.

## Result

The model read 14.70 dB against 12.85 dB, a difference of 1.86 dB.

## Cause

The injection's phase at the three frequencies (-26, -53 and -78 degrees) is far more than one pole's, close to a pure delay. A transistor transient with the device currents saved showed the output at 0.45 of the RF collector current, against 0.52 for this model, so the delay between the rows matters, because it turns the two sidebands against the upper row's LO by different phases.
