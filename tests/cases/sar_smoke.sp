SAR loop smoke test with the comparator, shifters and a resistor trim stand-in
.param vdd=3.3 vdd_logic=1.2
.param offset=20m
.csparam vdd_logic=vdd_logic
.include $ROOT/benches/logic.inc
.include $ROOT/spice/level_up.cir
.include $ROOT/spice/comparator.cir
.include $ROOT/spice/level_down.cir

* SUPPLIES
vcc vcc 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* CLOCK AND RESET
* Reset is released on the falling clock edge at 6 ns, so done is due at the 13th rising edge,
* 31 ns.
vclk clk_drive 0 pulse(0 {vdd_logic} 1n 50p 50p 0.95n 2n)
rclk clk_drive clk 50
vreset reset_drive 0 pwl(0 0 6n 0 6.05n {vdd_logic})
rreset reset_drive rst_n 50

* TRIM STAND-IN
* Each code bit drives one side through a binary-weighted rppd from the shifter outputs, so a set
* bit raises ifn and a clear bit raises ifp. The differential input is offset + u (63 - 2 code)
* with u = 3.3 V x 200 ohm / 367 kohm = 1.8 mV, so a 20 mV offset settles at code 37.
vcentre centre 0 {vdd-1.2}
voffset offset_p centre {offset}
xbase_p offset_p ifp 0 rppd w=2u l=1.48u
xbase_n centre ifn 0 rppd w=2u l=1.48u
xweight5p d5b ifp 0 rppd w=0.5u l=21.9u
xweight5n d5 ifn 0 rppd w=0.5u l=21.9u
xweight4p d4b ifp 0 rppd w=0.5u l=43.9u
xweight4n d4 ifn 0 rppd w=0.5u l=43.9u
xweight3p d3b ifp 0 rppd w=0.5u l=87.9u
xweight3n d3 ifn 0 rppd w=0.5u l=87.9u
xweight2p d2b ifp 0 rppd w=0.5u l=175.8u
xweight2n d2 ifn 0 rppd w=0.5u l=175.8u
xweight1p d1b ifp 0 rppd w=0.5u l=351.6u
xweight1n d1 ifn 0 rppd w=0.5u l=351.6u
xweight0p d0b ifp 0 rppd w=0.5u l=703.1u
xweight0n d0 ifn 0 rppd w=0.5u l=703.1u
cfilter_p ifp 0 200f
cfilter_n ifn 0 200f

* LOOP
xup vcc 0 vdd_logic clk busy c5 c4 c3 c2 c1 c0 clk_hv d5 d4 d3 d2 d1 d0 d5b d4b d3b d2b d1b d0b level_up
xcompare vcc 0 ifp ifn clk_hv q qb comparator
xdown vdd_logic 0 qb cmp level_down

.control
save v(clk) v(rst_n) v(done) v(busy) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(ifp) v(ifn) v(cmp)
tran 20p 36n

* CODE AND CYCLES
let half = vdd_logic / 2
meas tran release when v(rst_n)=half rise=1
meas tran first_edge when v(clk)=half rise=1 td=$&release
meas tran finished when v(done)=half rise=1
let cycles = floor((finished - first_edge) / 2e-9 + 0.5) + 1
let last = length(time) - 1
let code = 32 * (v(c5)[last] gt half) + 16 * (v(c4)[last] gt half) + 8 * (v(c3)[last] gt half) + 4 * (v(c2)[last] gt half) + 2 * (v(c1)[last] gt half) + (v(c0)[last] gt half)
let residual_mv = 1e3 * (v(ifp)[last] - v(ifn)[last])
print code cycles residual_mv
.endc
