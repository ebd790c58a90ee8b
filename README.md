# Slarim

Slarim is a 122 GHz subharmonic down-conversion mixer IP for a single-chip radar distance and speed sensor in IHP SG13G2. It mixes a 122.5 GHz RF input with twice a 61 GHz LO to a 500 MHz IF, in a stacked Gilbert cell of npn13G2 whose two rows of switching quads take the 0/180 and 90/270 LO phases. At start-up a six-bit successive-approximation loop trims the IF offset, LO self-mixing included, with a current DAC on the core loads. The search logic is SystemVerilog, run in ngspice through d_cosim. The trim holds at the temperature and supply at which it ran. With the code held, a change across the temperature range was seen to move the offset beyond the specification's 20 mV, so the trim must be repeated after such a change. A reset of the search logic repeats the calibration.

```
  lo_ip lo_in lo_qp lo_qn   (each 300 mV peak open-circuit behind 50 ohm, 0/180/90/270)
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

The core is drawn (`layout/core.py`, below) and every figure of this table comes from its extracted netlist, with every other block on the schematic. The figures were read from the sign-off run that `.ci/run` made on a clean clone of commit 7c3baf0, at the three corners of the locked limits (typical: tt, 3.3 V, 27 C; slow: ss, 3.135 V, -20 C, wcs passives and HBT; fast: ff, 3.465 V, 85 C, bcs). Every short bench powers up for 160 ns before its LO starts and every figure passed its settling check over two half-windows. Mismatch rows use 5 fixed seeds a corner, the comparator 15 and the power-up 20. The whole bench drives the code and busy pins from ideal output bridges of d_cosim with 50 ps edges, not from kit cells, and Pins and operating conditions gives the drive that the part needs there.

| Row | Limit | Typical | Slow | Fast | Bench | Status |
|---|---|---|---|---|---|---|
| Gain after self-calibration | 6 dB or more | 12.84 dB | 10.76 dB | 14.20 dB | whole | met |
| Gain at the reset code | 6 dB or more (stretch 12) | 12.85 dB | 10.77 dB | 14.22 dB | mixer | met, stretch met |
| Gain at the reset code, slow at 85 C | 6 dB or more | | 7.43 dB | | mixer | met |
| Gain at the reset code, fast at 3.135 V | 6 dB or more | | | 13.63 dB | mixer | met |
| Gain at -34 minus gain at -22 dBm | within 1 dB | 0.11 dB | | | compression | met |
| Gain drop with the LO halved | 3 dB or less | 2.93 dB | | | lo_drive | met |
| Supply current | 20 mA or less | 12.3 mA | | | whole | met |
| IF offset after trim, worst of 5 samples | 20 mV or less | 3.0 mV | 3.1 mV | 3.3 mV | whole | met |
| IF offset before trim, worst of 5 samples | printed | 101 mV | 87 mV | 98 mV | whole | printed |
| Calibration cycles | 16 or fewer | 13 | 13 | 13 | whole | met |
| Decision settled before its sampling edge | 0.4 ns or more | 1.37 ns | 1.18 ns | 1.17 ns | whole | met |
| 500 MHz clock leakage at the IF | 1 mV or less | 0.004 mV | 0.005 mV | 0.002 mV | whole | met |
| Tail current drift from reset release to the end of the run, worst of the nominal run and 5 samples | 1 % or less | 0.14 % | 0.23 % | 0.08 % | whole | met |
| Core tail current at the LO start, least of 20 power-up draws | 2 mA or more | 2.76 mA, 20 of 20 | 2.21 mA, 20 of 20 | 3.48 mA, 20 of 20 | powerup | met |
| DAC reach below / above code 32 | 100 mV or more | 118.6 / 114.8 mV | 115.4 / 111.8 mV | 125.4 / 121.5 mV | dac | met |
| DAC LSB | 4 mV or less | 3.70 mV | 3.61 mV | 3.92 mV | dac | met |
| Comparator offset, sigma of 15 samples | 4 mV or less | 1.81 mV | 1.91 mV | 1.69 mV | comparator | met |
| Least HBT VCE at 3.135 V, -20 C | 0.5 V or more | 0.541 V | 0.565 V | 0.526 V | headroom | met |
| Least HBT VCE at 3.135 V, 85 C | 0.5 V or more | 0.519 V | 0.537 V | 0.509 V | headroom | met |
| Greatest HBT VCE at 3.465 V, -20 and 85 C | 1.5 V or less | 1.39 V | 1.35 V | 1.42 V | headroom | met |
| Least phase margin of the two bias loops | 45 degrees or more | 85.3 deg | 86.4 deg | 84.2 deg | stability | met |
| Bias settled after a 1 us ramp | 100 ns or less | 0 ns | 0.7 ns | 0 ns | startup | met |
| DSB noise figure, estimate | 15 dB or less (stretch) | 20.0 dB | 21.6 dB | 19.1 dB | noise | missed |
| Model gain against the transistors, magnitude of the difference | 1 dB or less | 0.09 dB | 0.39 dB | 0.51 dB | model | met |
| Model gain (the project's own row) | 6 dB or more | 12.75 dB | | | model | met |

The two model rows come from `signoff sim signoff/slarim.toml model` of commit e9c6671 at the three corners, and the CI run of commit 64dc290 gave the same figures: the Verilog-A model, fitted from block runs at each corner, read 12.75, 10.38 and 14.73 dB against 12.85, 10.77 and 14.22 dB for the settled mixer bench on the extracted core (design notes, model).

The records that CI cannot carry run the fitted model, each as a make target whose result is committed in `doc/` with the transistor runs that it is compared with. Over RF power from -50 to -5 dBm the model's input 1 dB point is -16.9, -17.2 and -16.5 dBm at typical, slow and fast, and it stays within 0.51 dB of the mixer bench (extracted core) at -34 dBm, -22 dBm and near that point (`doc/linearity_record.md`). Over LO drive it holds only near the 300 mV that it is fitted for, and reads up to 2.1 dB above the transistors (extracted core) with the LO halved (`doc/lo_record.md`). The calibration of 200 model draws a corner through the model's DAC and comparator and the SAR logic in d_cosim, with the offset, reach and comparator offset resampled from transistor runs, ends every draw within 16 cycles and leaves at most 8.75, 8.50 and 10.21 mV after trim, with none beyond 20 mV (0 of 200 a corner, 0 to 1.8 % at 95 %), and on the sign-off's seeds 1 to 5 it ends on the whole bench's code or one code away (`doc/calibration_record.md`).

The drawn core passes DRC and LVS, and `signoff run signoff/core.toml` gave SIGNOFF PASS in the same CI run. In that run the models configuration ended SIGNOFF OPEN: all that failed stands in the pending list, the logic's benches and the flow, which are not built yet, so the part is not signed off. The sign-off run that `.ci/run` made on a clean clone of commit 64dc290 ended the same way, with the model rows met (model_gain 0.09, 0.39 and 0.51 dB, the model's own gain 12.75 dB at typical) and both planted circuit faults caught. The untrimmed offset over 50 draws a corner is recorded in `doc/offset_record.md`: 27.0 to 28.8 mV sigma, over the architecture's trim budget of 60 mV at three sigma (pending), with no draw beyond the trim's reach. The crossings that the locked corners do not pair are in `doc/crossings.md`, where every row that they run is met with the settled benches. The plots show the whole bench at typical, without and with mismatch, from an earlier run (commit 13c1b07, LO at 120 ns and reset released 3 ns after it) and are made by `tools/plot_whole.py`.

![core layout](doc/core_layout.png)

![whole bench at typical](doc/whole_typical.png)
![whole bench at typical with mismatch](doc/whole_typical_mismatch.png)

Rows that are not met or not built yet stand in `signoff/pending`, each with its reason.

## Pins and operating conditions

The part works from -20 to 85 C. The search logic and the shifters' low side run from vdd_logic.

| Pin | Direction | Level | Drive or load |
|---|---|---|---|
| vcc, gnd | supply | 3.3 V within 5 % | |
| vdd_logic | supply | 1.2 V (1.08 V at slow, 1.32 V at fast) | |
| rfp, rfn | in | 122.5 GHz | 50 ohm a side, 100 ohm differential |
| lo_ip, lo_in, lo_qp, lo_qn | in | 61 GHz at 0, 180, 90 and 270 degrees, 300 mV peak open-circuit (EMF) each | 50 ohm each |
| ifp, ifn | out | 500 MHz differential | 1 kohm parallel with 200 fF |
| clk | in | 1.2 V logic, 500 MHz | 50 ohm source with 50 ps edges in the project's runs |
| c5 to c0 (code), busy | in | 1.2 V logic | sg13g2_buf_4 or stronger, from vdd_logic |
| cmp | out | 1.2 V logic | the search logic's decision input |

A generator set to 300 mV peak into a matched 50 ohm load gives each LO phase twice the drive in the table, and twice that drive lowers the gain below the specification's 6 dB at slow and 85 C.

The code and busy pins need the drive that the table gives. Each code pin is the source of a common-gate hv NMOS in `level_up`, which pulls the shifter's 3.3 V node down against a keeper, so the pin's driver must sink that node's current until the keeper lets go. Liberty timing into the pin's capacitance does not show this current. At slow, sg13g2_buf_1 does not clear a code bit, and the bit's DAC current never returns. With sg13g2_buf_2 a search at slow was seen to end beyond 20 mV, because the IF was still recovering from a falling bit when the deciding evaluation started and the comparator dropped that bit. The clock pin sinks its node's current in the same way, and the project's runs drive it from the source that the table gives.

## Commands

On a fresh machine with the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, Verilator and the `signoff` command:

```
make sim              # installs the Python packages, builds the SAR library, extracts the core, runs the whole mixer at typical
make test             # the tests
```

`make sim CORNER=slow` (or `fast`) runs the whole mixer at another corner and prints the gain, the gain at -22 dBm, the IF offset after trim and the supply current. `make cal SEED=7` powers up one mismatch draw, calibrates it and prints the code and the offset before and after trim. Both simulate the core as sign-off does, extracted from the drawn layout (`build/extracted/core.spice`, which they redraw and extract with `signoff extract signoff/core.toml core` when the layout script or the core's schematic is newer), and every printed line names the view. `VIEW=schematic` simulates the core's schematic instead. A whole-mixer run takes about 10 CPU minutes. `make signoff` runs the project's sign-off, `make layout` draws the core into `build/gds/core.gds`, and `make crossings` runs each block's shortest bench at the corners that the locked ones never pair (see `doc/crossings.md`, about 20 minutes on 8 cores). `make model CORNER=slow` fits the Verilog-A model (`model/slarim.va`, compiled with OpenVAF) from block runs at that corner and prints its gain, the transistors' gain on the extracted core and their difference, in about 4 CPU minutes. `make record-linearity`, `make record-lo` and `make record-calibration` run the model records (about 12, 11 and 25 minutes on 8 cores). `make record-offset` runs the dac bench over 50 mismatch draws at each corner and writes `doc/offset_record.md`, the spread of the untrimmed offset against the trim reach (about 72 minutes on 8 cores).

## Sign-off

The project needs `signoff`, its sign-off command. `signoff run signoff/slarim.toml` runs every bench at the typical, slow and fast corners on the extracted core, with fixed-seed mismatch where the specification asks for it, and holds each figure to the locked limits in `signoff/slarim.limits.toml` and the project's own rows. `signoff run signoff/core.toml` checks the drawn core alone: DRC, LVS, capacitance extraction and its gain rows on the extracted netlist. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and the part is not signed off.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, and `slarim.cir`, which only connects them |
| `layout/` | The gdstk script that draws the core, and the script of its plot |
| `crossings/` | The corners of the crossing runs, outside sign-off |
| `rtl/` | The SAR logic, its d_cosim wrapper and its make rules |
| `model/` | The Verilog-A model of the part, which the model bench fits and OpenVAF compiles |
| `benches/` | ngspice decks, one a bench, and the Python measures of their waveforms |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tools/` | The runner behind `make sim`, `make cal` and `make model`, the record scripts and the generator of the headroom probes |
| `tests/` | pytest tests, the project's own cases and the planted faults |
| `doc/` | Design notes, the design review and the records of attempts at unmet rows |

Python packages: numpy, scipy, gdstk, pytest and matplotlib, from PyPI.
