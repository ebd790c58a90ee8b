Slarim whole circuit from power-up through calibration to conversion
.param vdd=3.3 vdd_logic=1.2 prf_dbm=-34 alo=0.3 lo_delay=120n rf_delay=157.5n
.csparam vdd_logic=vdd_logic
.csparam rf_delay=rf_delay
.include $ROOT/benches/analog_top.inc
.include $ROOT/benches/logic.inc

* SUPPLIES, 10 NS RAMP
vcc vcc 0 pwl(0 0 10n {vdd})
vlogic vdd_logic 0 pwl(0 0 10n {vdd_logic})

* CLOCK AND RESET
* The bias settles for 120 ns before the LO starts: at slow its tail current still rises with a time
* constant of about 14 ns, and with the LO at 100 ns it was 1.1 to 1.4% lower at reset release than at
* the end of the run. Reset is released on the falling clock edge at 127 ns, 7 ns after the LO starts,
* so that the offset before trim is read over two clock periods. The search always takes 13 cycles
* and raises done at 152.1 ns, so the trimmed offset is read over two clock periods from 153.5 ns
* and the RF comes on at 157.5 ns. The post script counts its windows from the LO start and fails
* the run if done rises later.
vclk clk_drive 0 pulse(0 {vdd_logic} 0 50p 50p 0.95n 2n)
rclk clk_drive clk 50
vrst rst_drive 0 pwl(0 0 127n 0 127.05n {vdd_logic})
rrst rst_drive rst_n 50

* STEP CONTROL
* The XSPICE devices would cut trtol to 1 for the whole circuit, so xtrtol puts it back to 7. Trap
* needs about 40% fewer time points than gear at the same tolerance. At trtol 7 it reads the gain
* 0.07 dB below its own value at trtol 1, with the same code and offsets within 0.04 mV. KLU stays
* off, because with trap it stopped a mismatch draw at 36 ns with a time step too small on the LO.
* A search at trtol 70 read the offset of a mismatch draw 16 mV wrong, so the whole run stays at 7.
.options method=trap

.control
set xtrtol=7
save v(ifp) v(ifn) i(vcc) v(clk) v(done) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) @q.xdut.xcore.xq11.qnpn13g2[ic] @q.xdut.xcore.xq12.qnpn13g2[ic]
save v(busy) v(cmp)
tran 20p 163.5n 0 20p
wrdata whole.txt v(ifp)-v(ifn) i(vcc) v(clk) v(done)
wrdata decision.txt v(busy) v(cmp)
echo "arf $&arf" > stimulus.txt
echo "vdd_logic $&vdd_logic" >> stimulus.txt
echo "lo_delay $&lo_delay" >> stimulus.txt
echo "rf_delay $&rf_delay" >> stimulus.txt

let tail = @q.xdut.xcore.xq11.qnpn13g2[ic] + @q.xdut.xcore.xq12.qnpn13g2[ic]
meas tran tail_release_a avg tail from=126n to=127n
meas tran tail_end_a avg tail from=162.5n to=163.5n
let tail_release_ma = 1e3*tail_release_a
let tail_end_ma = 1e3*tail_end_a
let tail_drift_pct = 100*abs(tail_end_a/tail_release_a - 1)
print tail_release_ma tail_end_ma tail_drift_pct

meas tran bit5 find v(c5) at=157.5n
meas tran bit4 find v(c4) at=157.5n
meas tran bit3 find v(c3) at=157.5n
meas tran bit2 find v(c2) at=157.5n
meas tran bit1 find v(c1) at=157.5n
meas tran bit0 find v(c0) at=157.5n
let half = vdd_logic/2
let code = 32*(bit5 gt half) + 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
print code
rusage all
.endc
