Slarim trim DAC reach at the IF output, codes 32, 0 and 63
* RF terminated: its source never starts within the run
.param vdd=3.3 vdd_logic=1.2 prf_dbm=-34 alo=0.3 lo_delay=70n rf_delay=1
.include $ROOT/benches/analog_top.inc

* SUPPLIES, 10 NS RAMP
vcc vcc 0 pwl(0 0 10n {vdd})
vlogic vdd_logic 0 pwl(0 0 10n {vdd_logic})

* CODE 32, THEN 0 FROM 73 NS, THEN 63 FROM 76 NS
vc5 c5_drive 0 pwl(0 0 10n {vdd_logic} 73n {vdd_logic} 73.05n 0 76n 0 76.05n {vdd_logic})
vlow c_low_drive 0 pwl(0 0 76n 0 76.05n {vdd_logic})
rc5 c5_drive c5 50
rc4 c_low_drive c4 50
rc3 c_low_drive c3 50
rc2 c_low_drive c2 50
rc1 c_low_drive c1 50
rc0 c_low_drive c0 50

* COMPARATOR IDLE
vclk clk_drive 0 0
rclk clk_drive clk 50
vbusy busy_drive 0 0
rbusy busy_drive busy 50

.control
save v(ifp) v(ifn) @q.xdut.xcore.xq11.qnpn13g2[ic] @q.xdut.xcore.xq12.qnpn13g2[ic]
tran 0.5p 79n 0 20p uic
let output = v(ifp) - v(ifn)
meas tran mid avg output from=72n to=73n
meas tran bottom avg output from=75n to=76n
meas tran top avg output from=78n to=79n
let span_down_mv = 1e3*abs(bottom - mid)
let span_up_mv = 1e3*abs(mid - top)
let lsb_mv = 1e3*abs(bottom - top)/63
print span_down_mv span_up_mv lsb_mv
let tail = @q.xdut.xcore.xq11.qnpn13g2[ic] + @q.xdut.xcore.xq12.qnpn13g2[ic]
meas tran tail_a avg tail from=78n to=79n
let tail_ma = 1e3*tail_a
print tail_ma
rusage all
.endc
