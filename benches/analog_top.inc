.include $ROOT/spice/slarim.cir

* RF, TWO 50 OHM SOURCES IN ANTIPHASE
* The expression holds no space, because the sign-off reads a quoted value after '=' only up to its
* first space and would then refuse a sweep of prf_dbm as unused.
.param arf='sqrt(8*100*1e-3*pow(10,prf_dbm/10))/2'
.csparam arf=arf
.csparam lo_delay=lo_delay
vrfp rf_emfp 0 sin(0 {arf} 122.5g {rf_delay} 0 0)
vrfn rf_emfn 0 sin(0 {arf} 122.5g {rf_delay} 0 180)
rrfp rf_emfp rfp 50
rrfn rf_emfn rfn 50

* LO PHASES, 50 OHM EACH
vlip lo_emfip 0 sin(0 {alo} 61g {lo_delay} 0 0)
vlin lo_emfin 0 sin(0 {alo} 61g {lo_delay} 0 180)
vlqp lo_emfqp 0 sin(0 {alo} 61g {lo_delay} 0 90)
vlqn lo_emfqn 0 sin(0 {alo} 61g {lo_delay} 0 270)
rlip lo_emfip lo_ip 50
rlin lo_emfin lo_in 50
rlqp lo_emfqp lo_qp 50
rlqn lo_emfqn lo_qn 50

* SOURCE STARTS
.include $ROOT/benches/source_starts.inc

* IF LOAD
rif ifp ifn 1k
cif ifp ifn 200f

xdut vcc 0 vdd_logic rfp rfn lo_ip lo_in lo_qp lo_qn ifp ifn clk c5 c4 c3 c2 c1 c0 busy cmp slarim
