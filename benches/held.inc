* SUPPLIES, 10 NS RAMP
* Transients power up from 0 V, because an operating point of the whole top can fail to converge.
* The DC values serve .noise, which has no other choice.
vcc vcc 0 dc {vdd} pwl(0 0 10n {vdd})
vlogic vdd_logic 0 dc {vdd_logic} pwl(0 0 10n {vdd_logic})

* LOGIC INPUTS HELD
vclk clk_drive 0 0
rclk clk_drive clk 50
vbusy busy_drive 0 0
rbusy busy_drive busy 50
vc5 c5_drive 0 {vdd_logic*code5}
vc4 c4_drive 0 {vdd_logic*code4}
vc3 c3_drive 0 {vdd_logic*code3}
vc2 c2_drive 0 {vdd_logic*code2}
vc1 c1_drive 0 {vdd_logic*code1}
vc0 c0_drive 0 {vdd_logic*code0}
rc5 c5_drive c5 50
rc4 c4_drive c4 50
rc3 c3_drive c3 50
rc2 c2_drive c2 50
rc1 c1_drive c1 50
rc0 c0_drive c0 50
