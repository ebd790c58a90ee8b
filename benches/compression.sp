Slarim gain at -34 and -22 dBm, reset code
.param vdd=3.3 vdd_logic=1.2 prf_dbm=-34 alo=0.3 lo_delay=160n rf_delay=160n
.param code5=1 code4=0 code3=0 code2=0 code1=0 code0=0
.include $ROOT/benches/analog_top.inc
.include $ROOT/benches/held.inc

.control
set run = small
source $ROOT/benches/conversion.ctl

alterparam prf_dbm=-22
reset
set run = large
source $ROOT/benches/conversion.ctl
rusage all
.endc
