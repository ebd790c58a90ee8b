Slarim conversion gain at -34 dBm, reset code
.param vdd=3.3 vdd_logic=1.2 prf_dbm=-34 alo=0.3 lo_delay=70n rf_delay=70n
.param code5=1 code4=0 code3=0 code2=0 code1=0 code0=0
.include $ROOT/benches/analog_top.inc
.include $ROOT/benches/held.inc

.control
save v(ifp) v(ifn) v(xdut.bp) v(xdut.bn) v(xdut.loadp) v(xdut.loadn) @q.xdut.xcore.xq11.qnpn13g2[ic] @q.xdut.xcore.xq12.qnpn13g2[ic]
tran 0.5p 77n 0 20p uic
wrdata mixer.txt v(ifp)-v(ifn) v(xdut.bp)-v(xdut.bn) v(xdut.loadp)-v(xdut.loadn)
echo "arf $&arf" > stimulus.txt
let tail = @q.xdut.xcore.xq11.qnpn13g2[ic] + @q.xdut.xcore.xq12.qnpn13g2[ic]
meas tran tail_a avg tail from=73n to=77n
let tail_ma = 1e3*tail_a
print tail_ma
rusage all
.endc
