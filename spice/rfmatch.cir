.subckt rfmatch rfp rfn bp bn bias_rf gnd

* DC BLOCK
xcp rfp ap cap_cmim w=26u l=26u ; 1 pF, 1.3 ohm at 122.5 GHz
xcn rfn an cap_cmim w=26u l=26u

* SERIES INDUCTORS
* Resonates the base capacitance, about 72 - j160 ohm a side, so the base sees 2.6 times the available voltage.
lsp ap sp 200p
rsp sp bp 10.3 ; Q 15 at 122.5 GHz
lsn an sn 200p
rsn sn bn 10.3

* BIAS FEED
lbp ap fp 1n ; 770 ohm at 122.5 GHz, barely loads the match
rbp fp bias_rf 51.3 ; Q 15
lbn an fn 1n
rbn fn bias_rf 51.3
xcd bias_rf gnd cap_cmim w=26u l=26u ; 1 pF local return for the feed

* WIRE ESTIMATES
cw1 ap gnd 5f
cw2 an gnd 5f

.ends rfmatch
