Slarim conversion gain at -34 dBm, reset code
.param vdd=3.3 vdd_logic=1.2 prf_dbm=-34 alo=0.3 lo_delay=160n rf_delay=160n
.param code5=1 code4=0 code3=0 code2=0 code1=0 code0=0
* STEP CONTROL
* Gear stops at 3.135 V and 85 C with tt or ff models on the step into the LO start, with a NaN in
* the self-heating of whichever npn is checked first. Trapezoidal steps run through and read the
* gain at typical 0.08 dB above gear.
.options method=trap

.include $ROOT/benches/analog_top.inc
.include $ROOT/benches/held.inc

.control
set run = mixer
source $ROOT/benches/conversion.ctl
rusage all
.endc
