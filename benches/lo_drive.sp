Slarim gain with the LO at full and half amplitude, reset code
.param vdd=3.3 vdd_logic=1.2 prf_dbm=-34 alo=0.3 lo_delay=160n rf_delay=160n
.param code5=1 code4=0 code3=0 code2=0 code1=0 code0=0
.include $ROOT/benches/analog_top.inc
.include $ROOT/benches/held.inc

.control
set run = full
source $ROOT/benches/conversion.ctl

alterparam alo=0.15
reset
set run = half
source $ROOT/benches/conversion.ctl
rusage all
.endc
