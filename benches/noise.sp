Slarim double-sideband noise figure, estimate from .noise with the quads held
.param vdd=3.3 vdd_logic=1.2 prf_dbm=-34 alo=0.3 lo_delay=160n rf_delay=160n
.param code5=1 code4=0 code3=0 code2=0 code1=0 code0=0
.param hold=0 sign_i=1 sign_q=1
.csparam arf=arf
.csparam lo_delay=lo_delay
.include $ROOT/benches/held.inc

* ANALOG TOP WITH THE LO BASES REACHABLE
.include $ROOT/spice/slarim.cir
xmatch rfp rfn bp bn bias_rf 0 rfmatch
xlo lo_ip lo_in lo_qp lo_qn bias_i bias_q ip in qp qn 0 lo_input
xcore vcc 0 bp bn ip in qp qn tail loadp loadn core
xbuf vcc 0 loadp loadn ifp ifn buf_ref ifbuf
xbias vcc 0 tail bias_i bias_q bias_rf buf_ref dac_ref bias
xdac vcc 0 loadp loadn d5 d4 d3 d2 d1 d0 d5b d4b d3b d2b d1b d0b dac_ref dac
xup vcc 0 vdd_logic clk busy c5 c4 c3 c2 c1 c0 clk_hv d5 d4 d3 d2 d1 d0 d5b d4b d3b d2b d1b d0b level_up
xcmp vcc 0 ifp ifn clk_hv q qb comparator
xdown vdd_logic 0 qb cmp level_down

* RF AND LO SOURCES
.param arf='sqrt(8*100*1e-3*pow(10, prf_dbm/10))/2'
vrfp rf_emfp 0 sin(0 {arf} 122.5g {rf_delay} 0 0) ac 1
vrfn rf_emfn 0 sin(0 {arf} 122.5g {rf_delay} 0 180)
rrfp rf_emfp rfp 50
rrfn rf_emfn rfn 50
vlip lo_emfip 0 sin(0 {alo*(1-hold)} 61g {lo_delay} 0 0)
vlin lo_emfin 0 sin(0 {alo*(1-hold)} 61g {lo_delay} 0 180)
vlqp lo_emfqp 0 sin(0 {alo*(1-hold)} 61g {lo_delay} 0 90)
vlqn lo_emfqn 0 sin(0 {alo*(1-hold)} 61g {lo_delay} 0 270)
.include $ROOT/benches/source_starts.inc
rlip lo_emfip lo_ip 50
rlin lo_emfin lo_in 50
rlqp lo_emfqp lo_qp 50
rlqn lo_emfqn lo_qn 50

* QUADS HELD BY DC
* 100 uA through the 2 kohm base resistors moves each base by 0.2 V, the LO swing at the bases.
ihip 0 ip {100u*hold*sign_i}
ihin 0 in {-100u*hold*sign_i}
ihqp 0 qp {100u*hold*sign_q}
ihqn 0 qn {-100u*hold*sign_q}

* IF LOAD
rif ifp ifn 1k
cif ifp ifn 200f

.control
save v(ifp) v(ifn) v(bp) v(bn) v(loadp) v(loadn) @q.xcore.xq11.qnpn13g2[ic] @q.xcore.xq12.qnpn13g2[ic]
let tran_stop = lo_delay + 7e-9
tran 0.5p $&tran_stop 0 20p uic
let tail = @q.xcore.xq11.qnpn13g2[ic] + @q.xcore.xq12.qnpn13g2[ic]
wrdata mixer.txt v(ifp)-v(ifn) v(bp)-v(bn) v(loadp)-v(loadn) tail
echo "arf $&arf" > stimulus.txt
echo "lo_delay $&lo_delay" >> stimulus.txt

* FOUR SWITCHING STATES
set first = 1
foreach si 1 -1
  foreach sq 1 -1
    alterparam hold=1 sign_i=$si sign_q=$sq
    reset
    noise v(ifp,ifn) vrfp lin 1 0.5g 0.5g
    let density = onoise_spectrum
    if $first = 1
      echo "density $&density" > noise.txt
    else
      echo "density $&density" >> noise.txt
    end
    set first = 0
  end
end
rusage all
.endc
