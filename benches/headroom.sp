Slarim headroom at DAC code 0, full LO, -22 dBm
.param vdd=3.3 vdd_logic=1.2 prf_dbm=-22 alo=0.3 lo_delay=70n rf_delay=70n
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
tran 0.5p 77n 0 20p uic
.include $ROOT/benches/headroom_probes.inc
let vce_min_v = vecmin(lows)
let vce_max_v = vecmax(highs)
print vce_min_v vce_max_v
let tail = @q.xdut.xcore.xq11.qnpn13g2[ic] + @q.xdut.xcore.xq12.qnpn13g2[ic]
meas tran tail_a avg tail from=75n to=77n
let tail_ma = 1e3*tail_a
print tail_ma
rusage all
.endc
