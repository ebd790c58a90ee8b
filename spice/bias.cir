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
* The start-up lifts the core gate, so the shift diode and the PTAT cascode turn on together and
* hold the PTAT collectors near the core base. Lifting the core base instead left the cascode off
* while the PTAT devices saturated, which stalled a mismatch draw's power-up in the self-heating
* model. The long sense device holds start high until the core gate is near its level, so the core
* is up in about 25 ns.
xm_pullup start gnd vcc vcc sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 5 uA, the only standing cost of the start-up
xm_sense start core_gate gnd gnd sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long, so it overcomes the pull-up only once the core gate is near its 1.8 V
xm_inject flat_gate start core_gate gnd sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; draws the flat diode into the core gate while start is high

* PTAT COPY
* The copy leg repeats the PTAT leg device for device, with its collectors held at the same level
* by a cascode, so it carries exactly the PTAT current.
xq_copy1 copy_collector core_base copy_emitter gnd npn13G2 Nx=1 ; one per PTAT device
xq_copy2 copy_collector core_base copy_emitter gnd npn13G2 Nx=1
xq_copy3 copy_collector core_base copy_emitter gnd npn13G2 Nx=1
xq_copy4 copy_collector core_base copy_emitter gnd npn13G2 Nx=1
xq_copy5 copy_collector core_base copy_emitter gnd npn13G2 Nx=1
xq_copy6 copy_collector core_base copy_emitter gnd npn13G2 Nx=1
xq_copy7 copy_collector core_base copy_emitter gnd npn13G2 Nx=1
xq_copy8 copy_collector core_base copy_emitter gnd npn13G2 Nx=1
xr_copy copy_emitter gnd gnd rppd w=1u l=13.07u ; same as the PTAT resistor
xm_copy_cascode ptat_gate core_gate copy_collector gnd sg13_hv_nmos w=14u l=1u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u ; same as the PTAT cascode
xr_ptat_diode vcc ptat_source gnd rppd w=1u l=22.46u ; 0.15 V at 25.5 uA
xm_ptat_diode ptat_gate ptat_gate ptat_source vcc sg13_hv_pmos w=6.4u l=1u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u ; PTAT diode, 4 uA/um
c_ptat_gate ptat_gate gnd 5f ; wire estimate

* TAIL
* The tails carry a PTAT current, which holds the gain when hot and gives the I quad room when cold.
* The reference is one Nx=1 device at half the current of an Nx=2 tail, with twice the emitter
* resistor, so both run at the same density and the tails copy its PTAT current at any HBT corner.
* An npn cascode from bias_rf holds its collector where the RF emitters hold the tail collectors,
* so that its self-heating matches theirs.
* The loop capacitor returns to bias_rf rather than ground. bias_rf rises some 15 ns before the PTAT
* mirror feeds tail_drive, and a grounded capacitor held the cascode's collector 1 V under its base,
* which stalled its self-heating model at slow on some mismatch draws.
xr_tail_source vcc tail_source gnd rppd w=4u l=2.62u ; 0.15 V at 800 uA
xm_tail_source tail_drive ptat_gate tail_source vcc sg13_hv_pmos w=200u l=1u ng=8 as=45.5p ad=38p ps=253.52u pd=203.04u ; 800 uA, 31.4 times the PTAT diode
xr_tail_shift tail_drive tail_cascode gnd rppd w=2u l=3.08u ; 0.42 kohm, 0.34 V keeps the cascode under 1.5 V at -20 C
xq_tail_cascode tail_cascode bias_rf tail_collector gnd npn13G2 Nx=1 ; collector level of the tails
xq_tail tail_collector tail tail_emitter gnd npn13G2 Nx=1 ; tail reference at 800 uA, the density of the 1.6 mA tails
xr_tail tail_emitter gnd gnd rppd w=5u l=1.1u ; 70 ohm, twice the 35 ohm tail resistors
xm_tail_helper vcc tail_drive tail gnd sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; follower for the tail bases
xr_tail_bleed tail gnd gnd rppd w=0.5u l=39.11u ; 20 kohm, 50 uA keeps the follower fast
xc_tail_drive tail_drive bias_rf cap_cmim w=25.8u l=25.8u ; 1 pF, dominant pole of the tail loop, lifts tail_drive with bias_rf

* RF REPLICA
* An NMOS follower needs about 1.3 V of gate drive here at -20 C because of body effect, which
* leaves the replica PMOS no headroom at 3.135 V. The follower is an npn with a resistor in its
* collector and a flat sink below it, so it always carries 0.25 to 0.3 mA. A diode in its collector
* carried too little current and stalled the self-heating model at 85 C. At power-up the drive
* capacitor sets how fast the follower's base rises, and the collector resistor how much current
* the follower can give bias_rf's 3 pF. With 1.5 pF and 3 kohm the base ran 1 V above bias_rf and
* the follower saturated, which stalled two mismatch draws at slow.
xr_replica_source vcc replica_source gnd rppd w=4u l=2.54u ; 0.15 V at 825 uA
xm_replica replica_drive flat_gate replica_source vcc sg13_hv_pmos w=206u l=1u ng=9 as=42.57p ad=42.57p ps=232.6u pd=232.6u ; 825 uA, 0.55 of the density of the Nx=1 RF device at 1.5 mA
xr_replica_shift replica_drive replica_collector gnd rppd w=1u l=2.56u ; 0.73 kohm, 0.6 V drop keeps the replica VCE near 1 V
xq_replica replica_collector bias_rf replica_emitter gnd npn13G2 Nx=1 ; VBE replica of the RF pair
xr_replica replica_emitter gnd gnd rppd w=2u l=6.43u ; 0.86 kohm, 0.71 V at 825 uA gives the tails 0.5 V at 85 C
xq_rf_follower follower_collector replica_drive bias_rf gnd npn13G2 Nx=1 ; drives bias_rf
xr_rf_drop vcc follower_collector gnd rppd w=1u l=7.6u ; 2 kohm, 0.5 to 0.6 V keeps the follower VCE under 1.5 V and lets it carry 1.1 mA at power-up
xm_rf_sink bias_rf sink_gate gnd gnd sg13_hv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 0.37 to 0.46 mA, 20 times the sink diode
xr_sink_source vcc sink_source gnd rppd w=1u l=28.92u ; 0.15 V at 20 uA
xm_sink_source sink_gate flat_gate sink_source vcc sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 20 uA flat copy
xm_sink_diode sink_gate sink_gate gnd gnd sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sink diode
xc_replica_drive replica_drive gnd cap_cmim w=54.8u l=54.8u ; 4.5 pF, dominant pole of the replica loop, slews the drive at 0.18 V/ns so the follower keeps up
xc_rf bias_rf gnd cap_cmim w=44.7u l=44.7u ; 3 pF against RF ripple

* ROW LEVELS
* When hot the I quad's emitters rise with the falling VBE and its collectors fall with the PTAT load
* drop. A steep current, eight times the difference of a PTAT and a flat current that cancel near
* -20 C, therefore pulls the I row down through xr_top. It adds about 8, 66 and 140 uA to the divider
* current at -20, 27 and 85 C, so the I row sits 0.14, 0.19 and 0.25 V below vcc.
xr_top vcc bias_i gnd rppd w=4u l=12.3u ; 0.81 kohm, gives the I quad room for the LO ripple
xr_iq bias_i bias_q gnd rppd w=1u l=22.35u ; 5.85 kohm, puts bias_q 0.415 of the way from bias_rf to bias_i
xr_qrf bias_q bias_rf gnd rppd w=1u l=15.81u ; 4.15 kohm, 170 uA in the divider gives bias_q a 2.4 kohm source
xr_steep_source vcc steep_source gnd rppd w=1u l=8.32u ; 0.15 V at 68 uA
xm_steep_source steep ptat_gate steep_source vcc sg13_hv_pmos w=17u l=1u ng=1 as=5.78p ad=5.78p ps=34.68u pd=34.68u ; 59 to 77 uA PTAT from -20 to 85 C
xm_steep_flat steep sink_gate gnd gnd sg13_hv_nmos w=5.9u l=2u ng=1 as=2.006p ad=2.006p ps=12.48u pd=12.48u ; 58 to 60 uA flat
xm_steep_diode steep steep gnd gnd sg13_hv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; the difference, 1 to 17 uA
xm_steep_sink bias_i steep gnd gnd sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; eight times the difference, and more at its higher drain level

* REFERENCES
xr_buf vcc buf_source gnd rppd w=1u l=5.57u ; 0.15 V at 100 uA
xm_buf buf_ref ptat_gate buf_source vcc sg13_hv_pmos w=25u l=1u ng=1 as=8.5p ad=8.5p ps=50.68u pd=50.68u ; 100 uA PTAT into the buffer's NMOS diode, so its gain is an rppd ratio
* The DAC current is two thirds flat and one third PTAT. The PTAT share makes up for the buffer
* gain, which falls when hot, so the LSB holds its window over temperature. Both shares are 3 % under
* their first sizes, which put the settled LSB at fast on the 4 mV limit.
xr_dac_flat vcc dac_flat_source gnd rppd w=1u l=53.4u ; 0.15 V at 10.8 uA
xm_dac_flat dac_ref flat_gate dac_flat_source vcc sg13_hv_pmos w=2.72u l=1u ng=1 as=0.9248p ad=0.9248p ps=6.12u pd=6.12u ; 10.8 uA flat share
xr_dac_ptat vcc dac_ptat_source gnd rppd w=0.5u l=53.9u ; 0.15 V at 5.3 uA
xm_dac_ptat dac_ref ptat_gate dac_ptat_source vcc sg13_hv_pmos w=1.34u l=1u ng=1 as=0.4556p ad=0.4556p ps=3.36u pd=3.36u ; 5.3 uA PTAT share
.ends bias
