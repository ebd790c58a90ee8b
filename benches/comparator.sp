Slarim comparator on the IF buffer, slow ramp
.param vdd=3.3 vdd_logic=1.2
.param reach=36m cycles=28
.csparam vdd_logic=vdd_logic
.csparam reach=reach
.csparam cycles=cycles

.include $ROOT/spice/bias.cir
.include $ROOT/spice/ifbuf.cir
.include $ROOT/spice/level_up.cir
.include $ROOT/spice/comparator.cir
.include $ROOT/spice/level_down.cir

* SUPPLIES
vcc vcc 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* BIAS AND CORE TAILS
xbias vcc 0 tail bias_i bias_q bias_rf buf_ref dac_ref bias
* The collectors sit where the RF pair emitters hold them, because a collector near vcc would put
* the tail devices past their breakdown and draw three times the current.
vtail_collector tail_collector 0 0.75
xtail_p tail_collector tail tail_emitter_p 0 npn13G2 Nx=2
xtail_n tail_collector tail tail_emitter_n 0 npn13G2 Nx=2
xdegen_p tail_emitter_p 0 0 rppd w=10u l=1.1u
xdegen_n tail_emitter_n 0 0 rppd w=10u l=1.1u
xdac_diode dac_ref dac_ref 0 0 sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BUFFER INPUT
* The control block replaces these sources with a ramp centred on the buffer's own offset.
vcommon common 0 {vdd-0.14}
vramp_p drive_p common 0
vramp_n common drive_n 0
xfeed_p drive_p load_p 0 rppd w=4u l=1.14u
xfeed_n drive_n load_n 0 rppd w=4u l=1.14u
xbuffer vcc 0 load_p load_n ifp ifn buf_ref ifbuf

* IF LOAD
rif ifp ifn 1k
cif ifp ifn 200f

* CLOCK, BUSY HELD HIGH
vclk clk_drive 0 pulse(0 {vdd_logic} 1n 50p 50p 0.95n 2n)
rclk clk_drive clk 50
vbusy busy_drive 0 {vdd_logic}
rbusy busy_drive busy 50
vcode code_drive 0 0
rcode code_drive code 50

* COMPARATOR
xup vcc 0 vdd_logic clk busy code code code code code code clk_hv d5 d4 d3 d2 d1 d0 d5b d4b d3b d2b d1b d0b level_up
xcompare vcc 0 ifp ifn clk_hv q qb comparator
xdown vdd_logic 0 qb cmp level_down

.control
save v(ifp) v(ifn) v(clk_hv) v(cmp) v(vcc) @q.xtail_p.qnpn13g2[ic] @q.xtail_n.qnpn13g2[ic]

* RAMP CENTRE AND GAIN
* Two operating points give the buffer's output offset and gain, so the ramp crosses zero at the
* comparator inputs whatever the mismatch draw. It spans reach each side of zero there, 2.6 mV a
* cycle.
op
let zero_out = v(ifp) - v(ifn)
alter vramp_p dc = 1m
alter vramp_n dc = 1m
op
let gain = (v(ifp) - v(ifn) - op1.zero_out) / 2m
let centre = -op1.zero_out / gain
let start = (centre - reach / gain) / 2
let finish = (centre + reach / gain) / 2
let stop = 4e-9 + 2e-9 * cycles
alter @vramp_p[pwl] = [ 0 $&start 4n $&start $&stop $&finish ]
alter @vramp_n[pwl] = [ 0 $&start 4n $&start $&stop $&finish ]
tran 100p $&stop
let tail = @q.xtail_p.qnpn13g2[ic] + @q.xtail_n.qnpn13g2[ic]
meas tran tail_a find tail at=2n
let tail_ma = 1e3 * tail_a
print tail_ma

* FIRST FLIP
* The decision is sampled at the clk_hv edge that starts its evaluation, and the offset is taken
* halfway between that input and the one a cycle earlier, which still decided low.
let half_logic = vdd_logic / 2
let half_supply = v(vcc)[0] / 2
let input = v(ifp) - v(ifn)
meas tran flip when v(cmp)=half_logic rise=1 td=3n
let search = flip - 1.5e-9
meas tran evaluate when v(clk_hv)=half_supply fall=1 td=$&search
let before = evaluate - 2e-9
meas tran input_high find input at=$&evaluate
meas tran input_low find input at=$&before
let offset_mv = 1e3 * (input_high + input_low) / 2
print offset_mv
rusage time tranpoints
.endc
