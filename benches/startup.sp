Slarim bias start-up after a 1 us supply ramp
.param vdd=3.3 vdd_logic=1.2

.include $ROOT/spice/bias.cir

* RAMPED SUPPLY
vramp ramp 0 pwl(0 0 1u {vdd})
rramp ramp vcc 1
xbias vcc 0 tail bias_i bias_q bias_rf buf_ref dac_ref bias

* CORE TAILS
vtail_collector tail_collector 0 0.75
xtail1 tail_collector tail tail_emitter1 0 npn13G2 Nx=2
xtail_degen1 tail_emitter1 0 0 rppd w=10u l=1.1u
xtail2 tail_collector tail tail_emitter2 0 npn13G2 Nx=2
xtail_degen2 tail_emitter2 0 0 rppd w=10u l=1.1u

* ROW BASE LOADS
xfeed_i bias_i row_i 0 rppd w=1u l=7.51u
iload_i row_i 0 16u
xfeed_q bias_q row_q 0 rppd w=1u l=7.51u
iload_q row_q 0 16u
iload_rf bias_rf 0 16u

* REFERENCE LOADS
vbuf_sense buf_ref buf_diode 0
xbuf_diode buf_diode buf_diode 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vdac_sense dac_ref dac_diode 0
xdac_diode dac_diode dac_diode 0 0 sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* STARTED STATE GUESS
* Used only by the operating point of the second run, which starts at full supply. The first run
* starts at 0 V, where the only solution is all zero, so the guess cannot help it start.
.nodeset v(xbias.core_base)=0.76 v(xbias.core_gate)=1.76

.control
* RAMP FROM 0 V
* At fast the 1 ns step stopped the run at 0.5 us with a NaN in the self-heating of the PTAT unit
* device, which is then just turning on. A 0.2 ns step runs through.
tran 1n 2u 0 0.2n
let last = length(time) - 1
let tail_current = -i(vtail_collector) / 2
let dacref = i(vdac_sense)
let tail_end = tail_current[last]
let dac_end = dacref[last]
let buf_end = i(vbuf_sense)[last]

* SETTLING
* The last sample outside the 1 % band is taken, and the 1 ns step cap bounds its error.
let tail_out = abs(tail_current / tail_end - 1) gt 0.01
let dac_out = abs(dacref / dac_end - 1) gt 0.01
let last_out = vecmax(tail_out * time)
let last_dac_out = vecmax(dac_out * time)
if last_dac_out > last_out
  let last_out = last_dac_out
end
let settle = (last_out - 1u) * 1e9
if settle < 0
  let settle = 0
end

* STARTED STATE
* The same instances at full supply from a guided operating point, so a mismatch draw is shared
* with the ramp run.
let supply = v(ramp)[last]
alter @vramp[pwl] = [ 0 $&supply 1u $&supply ]
tran 1n 300n 0 1n
let end = length(time) - 1
let tail_started = -i(vtail_collector)[end] / 2
let dac_started = i(vdac_sense)[end]
let buf_started = i(vbuf_sense)[end]

* REPORT
setplot tran1
let tail_ma = tail_end * 1e3
let dacref_ua = dac_end * 1e6
let bufref_ua = buf_end * 1e6
let tail_started_ma = tran2.tail_started * 1e3
let dacref_started_ua = tran2.dac_started * 1e6
let bufref_started_ua = tran2.buf_started * 1e6
let idd_ma = -i(vramp)[last] * 1e3
let bias_tail_v = v(tail)[last]
let bias_i_v = v(bias_i)[last]
let bias_q_v = v(bias_q)[last]
let bias_rf_v = v(bias_rf)[last]
echo "tail_ma = $&tail_ma"
echo "dacref_ua = $&dacref_ua"
echo "bufref_ua = $&bufref_ua"
echo "tail_started_ma = $&tail_started_ma"
echo "dacref_started_ua = $&dacref_started_ua"
echo "bufref_started_ua = $&bufref_started_ua"
echo "idd_ma = $&idd_ma"
echo "bias_tail_v = $&bias_tail_v"
echo "bias_i_v = $&bias_i_v"
echo "bias_q_v = $&bias_q_v"
echo "bias_rf_v = $&bias_rf_v"

* A bias that never started, or settled away from the started state, prints no settle_ns.
let tail_match = abs(tail_end / tran2.tail_started - 1)
let dac_match = abs(dac_end / tran2.dac_started - 1)
if tail_end >= 0.5m
  if tail_match <= 0.05
    if dac_match <= 0.05
      echo "settle_ns = $&settle"
    end
  end
end
.endc
