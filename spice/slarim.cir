.include rfmatch.cir
.include lo_input.cir
.include core.cir
.include bias.cir
.include ifbuf.cir
.include dac.cir
.include level_up.cir
.include comparator.cir
.include level_down.cir

.subckt slarim vcc gnd vdd_logic rfp rfn lo_ip lo_in lo_qp lo_qn ifp ifn clk c5 c4 c3 c2 c1 c0 busy cmp

* SIGNAL PATH
xmatch rfp rfn bp bn bias_rf gnd rfmatch
xlo lo_ip lo_in lo_qp lo_qn bias_i bias_q ip in qp qn gnd lo_input
xcore vcc gnd bp bn ip in qp qn tail loadp loadn core
xbuf vcc gnd loadp loadn ifp ifn buf_ref ifbuf

* BIAS
xbias vcc gnd tail bias_i bias_q bias_rf buf_ref dac_ref bias

* TRIM
xdac vcc gnd loadp loadn d5 d4 d3 d2 d1 d0 d5b d4b d3b d2b d1b d0b dac_ref dac
xup vcc gnd vdd_logic clk busy c5 c4 c3 c2 c1 c0 clk_hv d5 d4 d3 d2 d1 d0 d5b d4b d3b d2b d1b d0b level_up
xcmp vcc gnd ifp ifn clk_hv q qb comparator
xdown vdd_logic gnd qb cmp level_down

.ends slarim
