# model_gain, attempt 1

The model bench was run at typical (`signoff sim signoff/slarim.toml model --corner typical --samples 0`, commit 8301761, extracted core, every other block on the schematic).

## Form

The stacked nodes were one pole on the RF pair's current ahead of the tanh product of the two rows, with the pole taken from the ratio of the held stack's transfer at 122.5 GHz to the RF pair's DC transconductance, and the RF pair's transconductance fitted as a tanh over the whole DC sweep.

## Result

The model read 14.28 dB against 12.85 dB for the settled mixer bench, a difference of 1.43 dB against at most 1 dB.

## Cause

The floating injection at the loads counts half the differential current, so the pole came out at 39 GHz, and the tanh fit put the RF pair's slope at 16.5 mS against 13.9 mS at zero. Their errors partly cancelled. Both were mended in the next attempt (design notes, model).
