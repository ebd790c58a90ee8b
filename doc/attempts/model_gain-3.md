# model_gain, attempt 3

Scratch fits at typical as in attempt 2, then `signoff sim signoff/slarim.toml model` at the three corners.

## Change

The pole between the rows was given the delay that the injection's phase leaves beyond the pole's (0.48 ps), as a first-order all-pass in the model.

## Result

At typical the model read 14.09 dB against 12.85 dB, a difference of 1.24 dB. With the lower row's whole lag at 122.5 GHz added to that delay, the three corners read 0.42, 1.02 and 0.36 dB at typical, slow and fast, still over 1 dB at slow.

## Cause and what followed

The lower row's lag holds both the RF collector node, which acts ahead of the row's switching, and the row's transit, which acts after it. Attempt 4 reads the Q row devices' emitter and collector currents through 0 V sources to split the two, fits a second-order low-pass and delay to the injection's level and phase together, and met the row at every corner: 0.09, 0.39 and 0.51 dB (`signoff sim` of commit e9c6671, and the CI run of commit 64dc290).
