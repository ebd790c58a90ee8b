.subckt core vcc gnd bp bn ip in qp qn tail outp outn

* LOADS AND IF FILTER
xrl1 vcc outp gnd rppd w=4u l=1.14u ; 90 ohm, the 0.2 V drop with buffer shift and full DAC is what the I quad can spare
xrl2 vcc outn gnd rppd w=4u l=1.14u
xcl1 outp vcc cap_cmim w=14u l=14u ; 0.3 pF, pole near 6 GHz with the load
xcl2 outn vcc cap_cmim w=14u l=14u

* I QUAD, 0/180
xq7 outp ip x1 gnd npn13G2 Nx=1 ; Nx 1 peaks near 0.75 to 1.5 mA, the switching current
xq8 outn in x1 gnd npn13G2 Nx=1
xq9 outn ip x2 gnd npn13G2 Nx=1
xq10 outp in x2 gnd npn13G2 Nx=1

* Q QUAD, 90/270
xq3 x1 qp c1 gnd npn13G2 Nx=1
xq4 x2 qn c1 gnd npn13G2 Nx=1
xq5 x2 qp c2 gnd npn13G2 Nx=1
xq6 x1 qn c2 gnd npn13G2 Nx=1

* RF PAIR
xq1 c1 bp e1 gnd npn13G2 Nx=1 ; fT 330 GHz at 1.5 mA
xq2 c2 bn e2 gnd npn13G2 Nx=1
xrdeg e1 e2 gnd rppd w=4u l=0.5u ; 50 ohm between emitters with the contacts, no DC drop across it

* TAILS
xq11 e1 tail t1 gnd npn13G2 Nx=2
xq12 e2 tail t2 gnd npn13G2 Nx=2
xrt1 t1 gnd gnd rppd w=10u l=1.1u ; 35 ohm, 53 mV at 1.5 mA leaves the tail its VCE
xrt2 t2 gnd gnd rppd w=10u l=1.1u

.ends core
