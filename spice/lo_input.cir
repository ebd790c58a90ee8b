.subckt lo_input lo_ip lo_in lo_qp lo_qn bias_i bias_q ip in qp qn gnd

* COUPLING
xci lo_ip ip cap_cmim w=10u l=10u ; 150 fF, 17 ohm at 61 GHz against two bases
xcin lo_in in cap_cmim w=10u l=10u
xcq lo_qp qp cap_cmim w=10u l=10u
xcqn lo_qn qn cap_cmim w=10u l=10u

* BASE BIAS
xri bias_i ip gnd rppd w=0.5u l=3.63u ; 2 kohm, far above the 50 ohm drive
xrin bias_i in gnd rppd w=0.5u l=3.63u
xrq bias_q qp gnd rppd w=0.5u l=3.63u
xrqn bias_q qn gnd rppd w=0.5u l=3.63u

* WIRE ESTIMATES
cw1 ip gnd 4f
cw2 in gnd 4f
cw3 qp gnd 4f
cw4 qn gnd 4f

.ends lo_input
