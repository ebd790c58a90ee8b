Slarim headroom at DAC code 0, full LO, -22 dBm
.param vdd=3.3 vdd_logic=1.2 prf_dbm=-22 alo=0.3 lo_delay=160n rf_delay=160n
.param code5=0 code4=0 code3=0 code2=0 code1=0 code0=0
* STEP CONTROL
* Gear stops at 3.135 V and 85 C with tt or ff models on the step into the LO start, with a NaN in
* the self-heating of whichever npn is checked first. Trapezoidal steps run through and read the
* gain at typical 0.08 dB above gear.
.options method=trap

.include $ROOT/benches/analog_top.inc
.include $ROOT/benches/held.inc

.control
save all @q.xdut.xcore.xq11.qnpn13g2[ic] @q.xdut.xcore.xq12.qnpn13g2[ic]
let headroom_start = lo_delay + 3e-9
let headroom_middle = lo_delay + 5e-9
let headroom_stop = lo_delay + 7e-9
tran 0.5p $&headroom_stop 0 20p uic

* HALVES OF TWO IF PERIODS
* The post script checks that the halves agree and prints the figures.
.include $ROOT/benches/headroom_probes.inc
let tail = @q.xdut.xcore.xq11.qnpn13g2[ic] + @q.xdut.xcore.xq12.qnpn13g2[ic]
meas tran tail_first avg tail from=$&headroom_start to=$&headroom_middle
meas tran tail_second avg tail from=$&headroom_middle to=$&headroom_stop
let vce_min_first = vecmin(lows_first)
let vce_min_second = vecmin(lows_second)
let vce_max_first = vecmax(highs_first)
let vce_max_second = vecmax(highs_second)
echo "vce_min_first $&vce_min_first" > headroom.txt
echo "vce_min_second $&vce_min_second" >> headroom.txt
echo "vce_max_first $&vce_max_first" >> headroom.txt
echo "vce_max_second $&vce_max_second" >> headroom.txt
echo "tail_first $&tail_first" >> headroom.txt
echo "tail_second $&tail_second" >> headroom.txt
rusage all
.endc
