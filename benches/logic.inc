* SAR LOGIC IN D_COSIM
* The XSPICE defaults (1 ns delays, 1 V high) would cost more than a clock cycle, so every delay
* and level is set here. The library comes from make cosim.
.model logic_sense adc_bridge(in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=1p fall_delay=1p)
.model logic_drive dac_bridge(out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2} t_rise=50p t_fall=50p)
.model logic_sar d_cosim(simulation="$ROOT/build/cosim/sar_cosim.so" delay=50p)

* One vector each way, {rst_n, cmp, clk} in and {done, busy, code} out, most significant bit first.
asense [rst_n cmp clk] [logic_rst_n logic_cmp logic_clk] logic_sense
asar [logic_rst_n logic_cmp logic_clk] [logic_done logic_busy logic_c5 logic_c4 logic_c3 logic_c2 logic_c1 logic_c0] logic_sar
adrive [logic_done logic_busy logic_c5 logic_c4 logic_c3 logic_c2 logic_c1 logic_c0] [done busy c5 c4 c3 c2 c1 c0] logic_drive
