.subckt bias vcc gnd tail bias_i bias_q bias_rf buf_ref dac_ref

* DELTA-VBE CORE
* The flat diode carries the PTAT and VBE/R currents together and the unit device gets a copy of
* the sum, so the core has one state besides zero.
xq_unit core_base core_base gnd gnd npn13G2 Nx=1 ; carries the whole 80 uA
xq_ptat1 ptat_collector core_base ptat_emitter gnd npn13G2 Nx=1 ; eight units against one, repeated so mismatch averages
xq_ptat2 ptat_collector core_base ptat_emitter gnd npn13G2 Nx=1 ; eight units against one
xq_ptat3 ptat_collector core_base ptat_emitter gnd npn13G2 Nx=1 ; eight units against one
xq_ptat4 ptat_collector core_base ptat_emitter gnd npn13G2 Nx=1 ; eight units against one
xq_ptat5 ptat_collector core_base ptat_emitter gnd npn13G2 Nx=1 ; eight units against one
xq_ptat6 ptat_collector core_base ptat_emitter gnd npn13G2 Nx=1 ; eight units against one
xq_ptat7 ptat_collector core_base ptat_emitter gnd npn13G2 Nx=1 ; eight units against one
xq_ptat8 ptat_collector core_base ptat_emitter gnd npn13G2 Nx=1 ; eight units against one
xr_ptat ptat_emitter gnd gnd rppd w=1u l=13.07u ; 3.43 kohm, 28 uA from about 80 mV of delta-VBE
xm_shift core_gate core_gate core_base gnd sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; 80 uA at 2 uA/um, one VGS above the unit base
xm_cascode flat_gate core_gate ptat_collector gnd sg13_hv_nmos w=14u l=1u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; 28 uA at the same density, holds the PTAT collectors near VBE
xm_vbe flat_gate core_gate vbe_source gnd sg13_hv_nmos w=26u l=1u ng=1 as=8.84p ad=8.84p ps=52.68u pd=52.68u ; 52 uA at the same density, so its source sits at VBE
xr_vbe vbe_source gnd gnd rppd w=0.5u l=28.12u ; 14.4 kohm, VBE/R share that zeroes the slope of I times rppd
xr_flat vcc flat_source gnd rppd w=1u l=7.03u ; 0.15 V at 80 uA
xm_flat flat_gate flat_gate flat_source vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; flat diode, 4 uA/um like every mirror PMOS
xr_core vcc core_source gnd rppd w=1u l=7.03u ; 0.15 V at 80 uA
xm_core core_gate flat_gate core_source vcc sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; returns 80 uA to the unit device
c_flat_gate flat_gate gnd 5f ; wire estimate

* START-UP
xm_pullup start gnd vcc vcc sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 5 uA, the only standing cost of the start-up
xm_sense start core_gate gnd gnd sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulls start to ground once the core gate is up
xm_inject flat_gate start core_base gnd sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; draws the flat diode into the unit device while start is high

* VBE/R COPY
xm_ctat ctat_gate core_gate ctat_source gnd sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 20 uA at 2 uA/um, source at VBE
xr_ctat ctat_source gnd gnd rppd w=0.5u l=75.54u ; 38.5 kohm, VBE/R
xr_ctat_diode vcc ctat_diode_source gnd rppd w=1u l=28.92u ; 0.15 V at 20 uA
xm_ctat_diode ctat_gate ctat_gate ctat_diode_source vcc sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; diode of the VBE/R current
c_ctat_gate ctat_gate gnd 3f ; wire estimate

* TAIL
* The tail reference takes equal flat and VBE/R shares. The flat share alone would follow 1/rppd
* and move the tails by 9 % at the slow and fast corners. With the mix they hold 1.5 mA within
* 2 % there, but at one process they still move from +9 % at -20 C to -11 % at 85 C.
xr_tail_flat vcc tail_flat_source gnd rppd w=1u l=11.4u ; 0.15 V at 50 uA
xm_tail_flat tail_drive flat_gate tail_flat_source vcc sg13_hv_pmos w=12.5u l=1u ng=1 as=4.25p ad=4.25p ps=25.68u pd=25.68u ; 50 uA flat share
xr_tail_ctat vcc tail_ctat_source gnd rppd w=1u l=11.4u ; 0.15 V at 50 uA
xm_tail_ctat tail_drive ctat_gate tail_ctat_source vcc sg13_hv_pmos w=12.5u l=1u ng=1 as=4.25p ad=4.25p ps=25.68u pd=25.68u ; 50 uA VBE/R share
xr_tail_shift tail_drive tail_collector gnd rppd w=1u l=23.08u ; 6 kohm, 0.6 V drop keeps the reference VCE near 1.2 V
xq_tail tail_collector tail tail_emitter gnd npn13G2 Nx=1 ; tail reference at 100 uA
xr_tail tail_emitter gnd gnd rppd w=1u l=4.7u ; 1.27 kohm, sets 1.5 mA in the 35 ohm tails
xm_tail_helper vcc tail_drive tail gnd sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; follower for the tail bases
xr_tail_bleed tail gnd gnd rppd w=0.5u l=39.11u ; 20 kohm, 50 uA keeps the follower fast
xc_tail_drive tail_drive gnd cap_cmim w=25.8u l=25.8u ; 1 pF, dominant pole of the tail loop

* RF REPLICA
* An NMOS follower needs about 1.3 V of gate drive here at -20 C because of body effect, which
* leaves the replica PMOS no headroom at 3.135 V. The follower is an npn with a diode in its collector.
xr_replica_source vcc replica_source gnd rppd w=4u l=2.54u ; 0.15 V at 825 uA
xm_replica replica_drive flat_gate replica_source vcc sg13_hv_pmos w=206u l=1u ng=9 as=42.57p ad=42.57p ps=232.6u pd=232.6u ; 825 uA, 0.55 of the density of the Nx=1 RF device at 1.5 mA
xr_replica_shift replica_drive replica_collector gnd rppd w=1u l=2.56u ; 0.73 kohm, 0.6 V drop keeps the replica VCE near 1 V
xq_replica replica_collector bias_rf replica_emitter gnd npn13G2 Nx=1 ; VBE replica of the RF pair
xr_replica replica_emitter gnd gnd rppd w=2u l=6.29u ; 0.84 kohm, 0.7 V at 825 uA
xq_rf_follower follower_collector replica_drive bias_rf gnd npn13G2 Nx=1 ; drives bias_rf
xq_rf_drop vcc vcc follower_collector gnd npn13G2 Nx=2 ; diode drop keeps the follower VCE under 1.5 V, Nx 2 because Nx 1 stalled the self-heating model at 85 C
xr_rf_bleed bias_rf gnd gnd rppd w=1u l=26.97u ; 7 kohm, sinks the divider current so the follower stays on
xc_replica_drive replica_drive gnd cap_cmim w=31.6u l=31.6u ; 1.5 pF, dominant pole of the replica loop
xc_rf bias_rf gnd cap_cmim w=44.7u l=44.7u ; 3 pF against RF ripple

* ROW LEVELS
xr_top vcc bias_i gnd rppd w=4u l=12.3u ; 0.81 kohm, 0.15 V below vcc gives the I quad room for the LO ripple
xr_iq bias_i bias_q gnd rppd w=1u l=23.94u ; 6.2 kohm, puts bias_q 0.38 of the way from bias_rf to bias_i
xr_qrf bias_q bias_rf gnd rppd w=1u l=14.44u ; 3.8 kohm, 170 uA in the divider gives bias_q a 2.4 kohm source

* REFERENCES
xr_buf vcc buf_source gnd rppd w=1u l=5.57u ; 0.15 V at 100 uA
xm_buf buf_ref flat_gate buf_source vcc sg13_hv_pmos w=25u l=1u ng=1 as=8.5p ad=8.5p ps=50.68u pd=50.68u ; 100 uA into the buffer's NMOS diode
xr_dac vcc dac_source gnd rppd w=1u l=20.58u ; 0.15 V at 28 uA
xm_dac dac_ref flat_gate dac_source vcc sg13_hv_pmos w=7u l=1u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u ; 28 uA into the DAC's NMOS diode
.ends bias
