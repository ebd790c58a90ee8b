.subckt level_up vcc gnd vdd_logic clk busy c5 c4 c3 c2 c1 c0 clk_hv d5 d4 d3 d2 d1 d0 d5b d4b d3b d2b d1b d0b

* COMPARATOR CLOCK
* clk_hv is NOT (clk AND busy), formed in the shifter's own input devices, so the comparator
* evaluates while clk is high and its deciding evaluation starts a whole cycle after the code moved.
* A separate 1.2 V gate would put an hv PMOS at 1.2 V into the path, three times slower. With busy low
* the 3.3 V side rests high and nothing toggles there.
xidle_n idle busy gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                        ; frees the park device well within a cycle of busy rising
xidle_p idle busy vdd_logic vdd_logic sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u            ; hv PMOS at 1.08 V, wide for a prompt end of calibration
xclock_fall clock_follow busy clk gnd sg13_hv_nmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u         ; common gate, the clock pin sinks the node as clk falls
xclock_rise clock_invert clk clock_stack gnd sg13_hv_nmos w=40u l=0.45u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u     ; evaluation edge, as fast as a single 16 um device
xclock_enable clock_stack busy gnd gnd sg13_hv_nmos w=120u l=0.45u ng=20 as=24.6p ad=22.8p ps=140.2u pd=127.6u      ; static during calibration, wide to keep the clock device's source at ground
xclock_keep clock_follow clock_invert vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; weak, so the clock pin and the park device win
xclock_keepb clock_invert clock_follow vcc vcc sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small, so the stack wins quickly

* LAST EVALUATION
* busy falls 0.1 ns after the done edge. At fast the last evaluation has started by then, and with
* the common gate device off the park device flips the keepers on its own, which ends that evaluation
* 0.5 ns after busy falls. At slow busy falls before clk_hv and no evaluation starts. A reset in the
* high half-cycle ends the evaluation within 1.25 ns at slow, about when the precharge would.
xclock_park clock_follow idle gnd gnd sg13_hv_nmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u         ; also holds the rest state

* PRECHARGE LIFT
* The keeper alone would start the precharge 0.9 ns after clk falls and leave the comparator about
* 0.35 ns of precharge, too little for its kickback to die away before the next evaluation. The lift
* pulls clock_invert up with the keeper and is turned off by clk_hv once the precharge has begun, so
* the stack never fights it at the evaluation edge.
xclock_lift clock_invert clock_follow clock_lift vcc sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; twelve times the keeper
xclock_lift_stop clock_lift clk_hv vcc vcc sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u       ; as wide as the lift, so the pair keeps its strength

* CLOCK BUFFER
xclock_buf1n clock_mid clock_invert gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; skewed for the rising output
xclock_buf1p clock_mid clock_invert vcc vcc sg13_hv_pmos w=5u l=0.4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xclock_buf2n clk_hv clock_mid gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u            ; skewed for the falling output, 40 fF load
xclock_buf2p clk_hv clock_mid vcc vcc sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
cclock clk_hv gnd 5f                                                                                                ; wire estimate to the comparator

* CODE SHIFTERS
* Each bit uses the same pair of input devices as the clock, one common gate and one common
* source, so both edges come from an NMOS pull-down and no 1.2 V stage is needed. Bits 4 to 0
* repeat bit 5.

* CODE BIT 5
xfall5 follow5 vdd_logic c5 gnd sg13_hv_nmos w=12u l=0.45u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u               ; code pin sinks the node, 2.5 times the keeper
xrise5 invert5 c5 gnd gnd sg13_hv_nmos w=12u l=0.45u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u                     ; same strength for the rising code
xkeep5 follow5 invert5 vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                    ; sets the second output edge, within 0.4 ns
xkeep5b invert5 follow5 vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtrue5n d5 invert5 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                       ; 40 fF of DAC switch gates on bit 5
xtrue5p d5 invert5 vcc vcc sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcomp5n d5b follow5 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcomp5p d5b follow5 vcc vcc sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
ctrue5 d5 gnd 4f                                                                                                    ; wire estimate to the DAC
ccomp5 d5b gnd 4f

* CODE BIT 4
xfall4 follow4 vdd_logic c4 gnd sg13_hv_nmos w=12u l=0.45u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xrise4 invert4 c4 gnd gnd sg13_hv_nmos w=12u l=0.45u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xkeep4 follow4 invert4 vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkeep4b invert4 follow4 vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtrue4n d4 invert4 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtrue4p d4 invert4 vcc vcc sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcomp4n d4b follow4 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcomp4p d4b follow4 vcc vcc sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
ctrue4 d4 gnd 4f
ccomp4 d4b gnd 4f

* CODE BIT 3
xfall3 follow3 vdd_logic c3 gnd sg13_hv_nmos w=12u l=0.45u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xrise3 invert3 c3 gnd gnd sg13_hv_nmos w=12u l=0.45u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xkeep3 follow3 invert3 vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkeep3b invert3 follow3 vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtrue3n d3 invert3 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtrue3p d3 invert3 vcc vcc sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcomp3n d3b follow3 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcomp3p d3b follow3 vcc vcc sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
ctrue3 d3 gnd 4f
ccomp3 d3b gnd 4f

* CODE BIT 2
xfall2 follow2 vdd_logic c2 gnd sg13_hv_nmos w=12u l=0.45u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xrise2 invert2 c2 gnd gnd sg13_hv_nmos w=12u l=0.45u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xkeep2 follow2 invert2 vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkeep2b invert2 follow2 vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtrue2n d2 invert2 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtrue2p d2 invert2 vcc vcc sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcomp2n d2b follow2 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcomp2p d2b follow2 vcc vcc sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
ctrue2 d2 gnd 4f
ccomp2 d2b gnd 4f

* CODE BIT 1
xfall1 follow1 vdd_logic c1 gnd sg13_hv_nmos w=12u l=0.45u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xrise1 invert1 c1 gnd gnd sg13_hv_nmos w=12u l=0.45u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xkeep1 follow1 invert1 vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkeep1b invert1 follow1 vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtrue1n d1 invert1 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtrue1p d1 invert1 vcc vcc sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcomp1n d1b follow1 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcomp1p d1b follow1 vcc vcc sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
ctrue1 d1 gnd 4f
ccomp1 d1b gnd 4f

* CODE BIT 0
xfall0 follow0 vdd_logic c0 gnd sg13_hv_nmos w=12u l=0.45u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xrise0 invert0 c0 gnd gnd sg13_hv_nmos w=12u l=0.45u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xkeep0 follow0 invert0 vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkeep0b invert0 follow0 vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtrue0n d0 invert0 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtrue0p d0 invert0 vcc vcc sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcomp0n d0b follow0 gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcomp0p d0b follow0 vcc vcc sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
ctrue0 d0 gnd 4f
ccomp0 d0b gnd 4f

.ends
