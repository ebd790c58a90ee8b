# Slarim

Slarim is a 122 GHz subharmonic down-conversion mixer IP for a single-chip radar distance and speed sensor in IHP SG13G2. It mixes a 122.5 GHz RF input with twice a 61 GHz LO to a 500 MHz IF, in a stacked Gilbert cell of npn13G2 whose two rows of switching quads take the 0/180 and 90/270 LO phases. At start-up a six-bit successive-approximation loop trims the IF offset, LO self-mixing included, with a current DAC on the core loads. The search logic is SystemVerilog, run in ngspice through d_cosim.

```
  lo_ip lo_in lo_qp lo_qn   (4 x 50 ohm, 300 mV peak, 0/180/90/270)
     |     |     |     |
  +--------------------------+
  | lo_input: cap_cmim, rppd |
  +--------------------------+
     | I row       | Q row
  +--------------------------------------+     +-------+
  | core: I quad / Q quad / RF pair,     |---->| ifbuf |---> ifp, ifn (1 kohm || 200 fF)
  |       loads, degeneration, tails     |     +-------+        |
  +--------------------------------------+                      v
     ^ RF              ^ load nodes                      +------------+
  +---------+       +-----+      +----------+            | comparator |<-- clk_hv low = clk AND busy
  | rfmatch |       | dac |<-----| level_up |<--+        +------------+
  +---------+       +-----+      +----------+   |              | level_down
   rfp, rfn            ^                        |              v cmp
                   +------+              code[5:0], busy  +---------------------------+
                   | bias |                     +---------| sar (SystemVerilog, 1.2 V) |
                   +------+                               +---------------------------+
```

## Results

Every figure below comes from the schematic, since no block is drawn yet. They were read from the sign-off run that `.ci/run` made on a clean clone of commit c97820d, at the three corners of the locked limits (typical: tt, 3.3 V, 27 C; slow: ss, 3.135 V, -20 C, wcs passives and hbt; fast: ff, 3.465 V, 85 C, bcs). Mismatch rows use 5 fixed seeds a corner, the comparator 15.

| Row | Limit | Typical | Slow | Fast | Bench | Status |
|---|---|---|---|---|---|---|
| Gain after self-calibration | 6 dB or more | 9.11 dB | 8.02 dB | 9.78 dB | whole | met |
| Gain at the reset code | 6 dB or more (stretch 12) | 9.04 dB | 7.96 dB | 9.68 dB | mixer | met, stretch missed |
| Gain at -34 minus gain at -22 dBm | within 1 dB | 0.14 dB | | | compression | met |
| Gain drop with the LO halved | 3 dB or less | 2.55 dB | | | lo_drive | met |
| Supply current | 20 mA or less | 10.9 mA | | | whole | met |
| IF offset after trim, worst of 5 samples | 20 mV or less | 5.0 mV | 3.8 mV | 3.6 mV | whole | met |
| IF offset before trim, worst of 5 samples | printed | 18.6 mV | 26.8 mV | 16.4 mV | whole | printed |
| Calibration cycles | 16 or fewer | 13 | 13 | 13 | whole | met |
| DAC reach below / above code 32 | 100 mV or more | 117 / 113 mV | 120 / 116 mV | 116 / 112 mV | dac | met |
| DAC LSB | 4 mV or less | 3.66 mV | 3.74 mV | 3.62 mV | dac | met |
| Comparator offset, sigma of 15 samples | 4 mV or less | 1.53 mV | 1.44 mV | 1.53 mV | comparator | met |
| Least HBT VCE at 3.135 V, -20 C | 0.5 V or more | 0.477 V | 0.506 V | 0.457 V | headroom | missed, pending |
| Greatest HBT VCE at 3.465 V, -20 and 85 C | 1.5 V or less | 1.44 V | 1.41 V | 1.45 V | headroom | met |
| Bias settled after a 1 us ramp | 100 ns or less | 0 ns | 0 ns | 0 ns | startup | met |
| DSB noise figure, estimate | 15 dB or less (stretch) | 19.7 dB | | | noise | missed, run outside sign-off |

The noise figure comes from the noise bench at typical, run outside the sign-off, because the bench failed in that run and was mended after it. The plots show the whole bench at typical, without and with mismatch, and are made by `tools/plot_whole.py` from that run's waveforms.

![whole bench at typical](doc/whole_typical.png)
![whole bench at typical with mismatch](doc/whole_typical_mismatch.png)

Rows that are not met or not built yet stand in `signoff/pending`, each with its reason.

## Commands

On a fresh machine with the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, Verilator and the `signoff` command:

```
make sim              # installs the Python packages, builds the SAR library, runs the whole mixer at typical
make test             # the tests
```

`make sim CORNER=slow` (or `fast`) runs the whole mixer at another corner and prints the gain, the gain at -22 dBm, the IF offset after trim and the supply current. `make cal SEED=7` powers up one mismatch draw, calibrates it and prints the code and the offset before and after trim. A whole-mixer run takes about 25 CPU minutes. `make signoff` runs the project's sign-off.

## Sign-off

The project needs `signoff`, its sign-off command. `signoff run signoff/slarim.toml` runs every bench at the typical, slow and fast corners, with fixed-seed mismatch where the specification asks for it, and holds each figure to the locked limits in `signoff/slarim.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and the part is not signed off.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, and `slarim.cir`, which only connects them |
| `rtl/` | The SAR logic, its d_cosim wrapper and its make rules |
| `benches/` | ngspice decks, one a bench, and the Python measures of their waveforms |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tools/` | The runner behind `make sim` and `make cal`, and the generator of the headroom probes |
| `tests/` | pytest tests, the project's own cases and the planted faults |
| `doc/` | Design notes, the design review and the records of attempts at unmet rows |

Python packages: numpy, scipy, gdstk, pytest and matplotlib, from PyPI.
