Slarim trim DAC reach at the IF output, codes 32, 0 and 63
* RF terminated: its source never starts within the run
.param vdd=3.3 vdd_logic=1.2 prf_dbm=-34 alo=0.3 lo_delay=160n rf_delay=1
.param code5=1 code4=0 code3=0 code2=0 code1=0 code0=0
.include $ROOT/benches/analog_top.inc
.include $ROOT/benches/held.inc

* STEP CONTROL
* Trapezoidal steps take about half the time points of gear with the LO running, and a 100 ps cap
* before the LO spends fewer on the power-up. Against gear at 20 ps the outputs at codes 32, 0 and
* 63 moved by at most 0.18 mV at typical, nominal and first draw.
.options method=trap

* EACH CODE FROM POWER-UP
* A code step moves the self-heating of the core and buffer, and the IF output still creeps by about
* 0.1 mV/ns 2 to 4 ns after a step of code 32 to 0. Each code is therefore held from power-up in a run
* of its own, which costs fewer time points than waiting out the creep with the LO running.
.control
* A reset drops the saved device currents, so the save is repeated before each run.
save v(ifp) v(ifn) @q.xdut.xcore.xq11.qnpn13g2[ic] @q.xdut.xcore.xq12.qnpn13g2[ic]
let tran_stop = lo_delay + 5e-9
tran 0.5p $&tran_stop 0 100p uic
let tail = @q.xdut.xcore.xq11.qnpn13g2[ic] + @q.xdut.xcore.xq12.qnpn13g2[ic]
wrdata dac_32.txt v(ifp)-v(ifn) tail

alterparam code5=0
reset
save v(ifp) v(ifn) @q.xdut.xcore.xq11.qnpn13g2[ic] @q.xdut.xcore.xq12.qnpn13g2[ic]
tran 0.5p $&tran_stop 0 100p uic
let tail = @q.xdut.xcore.xq11.qnpn13g2[ic] + @q.xdut.xcore.xq12.qnpn13g2[ic]
wrdata dac_0.txt v(ifp)-v(ifn) tail

alterparam code5=1
alterparam code4=1
alterparam code3=1
alterparam code2=1
alterparam code1=1
alterparam code0=1
reset
save v(ifp) v(ifn) @q.xdut.xcore.xq11.qnpn13g2[ic] @q.xdut.xcore.xq12.qnpn13g2[ic]
tran 0.5p $&tran_stop 0 100p uic
let tail = @q.xdut.xcore.xq11.qnpn13g2[ic] + @q.xdut.xcore.xq12.qnpn13g2[ic]
wrdata dac_63.txt v(ifp)-v(ifn) tail
echo "lo_delay $&lo_delay" > dac_stimulus.txt
rusage all
.endc
