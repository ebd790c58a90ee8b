.subckt comparator vcc gnd inp inn clk_hv q qb

* EVALUATE CLOCK
xclock_n evaluate clk_hv gnd gnd sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     ; precharge edge, not critical
xclock_p evaluate clk_hv vcc vcc sg13_hv_pmos w=12u l=0.4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u   ; 40 ps rise into the tail and six precharge gates
cevaluate evaluate gnd 3f                                                                               ; wire estimate

* PREAMPLIFIER
* The static preamplifier puts a gain of about 6.6 ahead of the StrongARM, so the latch's own
* offset, which the kit's 3 nm length spread sets at short channels, is divided by it. It also
* keeps the StrongARM's kickback off the buffer outputs. Its output must settle in the cycle between
* a code step and the deciding evaluation, so the loads are low enough for 0.16 ns in precharge and
* 0.26 ns while the StrongARM evaluates, at slow. This holds for a code that moves up to 0.35 ns
* after its clock edge, which caps the routed clock-to-output of the logic.
xpre_p amp_n inp pre_source gnd sg13_hv_nmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u     ; 0.8 mV threshold sigma, moderate inversion at 380 uA
xpre_n amp_p inn pre_source gnd sg13_hv_nmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xload_p vcc amp_p gnd rppd w=2u l=22.8u b=0                                                             ; 3 kohm, 1.15 V drop
xload_n vcc amp_n gnd rppd w=2u l=22.8u b=0
xsource pre_source gnd gnd rppd w=2.5u l=12u b=0                                                        ; 1.25 kohm, 0.76 mA from the input common mode
camp_p amp_p gnd 4f                                                                                     ; wire estimate
camp_n amp_n gnd 4f                                                                                     ; wire estimate

* STRONGARM INPUT
xtail common evaluate gnd gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u       ; triode switch, sets the evaluation current
xinput_p drain_p amp_p common gnd sg13_hv_nmos w=12u l=0.8u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  ; 0.8 um halves the length spread, the preamplifier divides the rest
xinput_n drain_n amp_n common gnd sg13_hv_nmos w=12u l=0.8u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* LATCH
xlatch_np fall_p fall_n drain_p gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; wider only loads the output nodes
xlatch_nn fall_n fall_p drain_n gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlatch_pp fall_p fall_n vcc vcc sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u       ; joins late, adds no offset
xlatch_pn fall_n fall_p vcc vcc sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* PRECHARGE
* Output and drain nodes are precharged and the two sides are shorted, so no trace of the last
* decision is left when the next evaluation starts.
xreset_p fall_p evaluate vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; settles within the 1 ns high phase
xreset_n fall_n evaluate vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreset_dp drain_p evaluate vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; also refills the common node through the pair
xreset_dn drain_n evaluate vcc vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshort fall_p evaluate fall_n vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; larger couples the clock edge onto the outputs
xshort_d drain_p evaluate drain_n vcc sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTPUT INVERTERS
* Equal inverters buffer the StrongARM outputs, because the SR latch's input capacitance depends on
* its state and would leave a hysteresis of several millivolts.
xsense_pn set fall_p gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; the PMOS is wide for a quick rising set
xsense_pp set fall_p vcc vcc sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsense_nn reset fall_n gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsense_np reset fall_n vcc vcc sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* SR LATCH
xq_reset q reset gnd gnd sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u             ; strong side of the NOR, qb drives the level_down gates
xq_hold q qb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                 ; feedback side
xq_top q_stack reset vcc vcc sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; series pair for the slower precharge edge
xq_bottom q qb q_stack vcc sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xqb_set qb set gnd gnd sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u               ; falls first on a high decision
xqb_hold qb q gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqb_top qb_stack set vcc vcc sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xqb_bottom qb q qb_stack vcc sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends
