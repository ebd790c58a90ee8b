Slarim power-up of the whole circuit up to the LO start
.param vdd=3.3 vdd_logic=1.2 prf_dbm=-34 alo=0.3 lo_delay=120n rf_delay=157.5n
.csparam vdd_logic=vdd_logic
.csparam lo_delay=lo_delay
.csparam rf_delay=rf_delay
.include $ROOT/benches/analog_top.inc
.include $ROOT/benches/logic.inc

* SUPPLIES, 10 NS RAMP
vcc vcc 0 pwl(0 0 10n {vdd})
vlogic vdd_logic 0 pwl(0 0 10n {vdd_logic})

* CLOCK AND RESET
* The instances, sources and their order are those of the whole bench, so a seed draws the same
* mismatch here as there. The run stops where the whole bench starts its LO.
vclk clk_drive 0 pulse(0 {vdd_logic} 0 50p 50p 0.95n 2n)
rclk clk_drive clk 50
vrst rst_drive 0 pwl(0 0 127n 0 127.05n {vdd_logic})
rrst rst_drive rst_n 50

* STEP CONTROL
* As in the whole bench.
.options method=trap

.control
set xtrtol=7
save i(vcc) v(xdut.bias_rf) v(xdut.bias_i) v(xdut.tail) @q.xdut.xcore.xq11.qnpn13g2[ic] @q.xdut.xcore.xq12.qnpn13g2[ic]
tran 20p 120n 0 20p
let tail = @q.xdut.xcore.xq11.qnpn13g2[ic] + @q.xdut.xcore.xq12.qnpn13g2[ic]

* HALF-WINDOWS
* Two halves of 10 ns, five clock periods each, before the LO start.
meas tran tail_first_a avg tail from=100n to=110n
meas tran tail_second_a avg tail from=110n to=120n
meas tran idd_first_a avg i(vcc) from=100n to=110n
meas tran idd_second_a avg i(vcc) from=110n to=120n
meas tran bias_rf_first avg v(xdut.bias_rf) from=100n to=110n
meas tran bias_rf_second avg v(xdut.bias_rf) from=110n to=120n
meas tran bias_i_v avg v(xdut.bias_i) from=110n to=120n
meas tran tail_base_v avg v(xdut.tail) from=110n to=120n
let tail_halves_pct = 100*abs(tail_second_a/tail_first_a - 1)
let idd_halves_pct = 100*abs(idd_second_a/idd_first_a - 1)
let bias_rf_halves_mv = 1e3*abs(bias_rf_second - bias_rf_first)
let idd_ma = -1e3*idd_second_a
let bias_rf_v = bias_rf_second
print tail_halves_pct idd_halves_pct bias_rf_halves_mv idd_ma bias_rf_v bias_i_v tail_base_v

* SETTLED TAIL
* The tail current is printed only when its two halves agree within 1 %, the bound that the tail
* settled row puts on its drift, so an unsettled or stopped draw gives no figure and fails its row.
* At slow the halves still differ by about 0.55 %, because the tail settles with a time constant of
* about 14 ns there.
let tail_ma = 1e3*tail_second_a
if tail_halves_pct <= 1
  echo "tail_ma = $&tail_ma"
end
rusage all
.endc
