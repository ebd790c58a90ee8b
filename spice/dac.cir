.subckt dac vcc gnd outp outn d5 d4 d3 d2 d1 d0 d5b d4b d3b d2b d1b d0b dac_ref
* vcc has no device on it. The cells draw their whole current from the core loads.

* MIRROR REFERENCE
xref dac_ref dac_ref gnd gnd sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 16.6 uA port load
cref dac_ref gnd 20f                     ; wire estimate, gate line across the array

* SWITCHES
* Each side is 0.5 um per unit, so every bit's source node sits at the same level.
xsw5p outp d5 bit5 gnd sg13_hv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u   ; 32 units
xsw5n outn d5b bit5 gnd sg13_hv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xsw4p outp d4 bit4 gnd sg13_hv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u   ; 16 units
xsw4n outn d4b bit4 gnd sg13_hv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xsw3p outp d3 bit3 gnd sg13_hv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u   ; 8 units
xsw3n outn d3b bit3 gnd sg13_hv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xsw2p outp d2 bit2 gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 4 units
xsw2n outn d2b bit2 gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw1p outp d1 bit1 gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 2 units
xsw1n outn d1b bit1 gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw0p outp d0 bit0 gnd sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 1 unit
xsw0n outn d0b bit0 gnd sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
csw5 bit5 gnd 6f                         ; wire estimate
csw4 bit4 gnd 4f                         ; wire estimate

* UNIT CELLS
* A unit is one 0.25/2 device at 4.9 uA. At this width its ratio to the reference holds within 1%
* over corners, where 0.5 um drifts by 5%, and the small gate area lets dac_ref settle quickly.

* bit 5, 32 units
xu5_0 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu5_1 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu5_2 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu5_3 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu5_4 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu5_5 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu5_6 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu5_7 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu5_8 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu5_9 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu5_10 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu5_11 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu5_12 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu5_13 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu5_14 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu5_15 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu5_16 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu5_17 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu5_18 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu5_19 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu5_20 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu5_21 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu5_22 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu5_23 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu5_24 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu5_25 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu5_26 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu5_27 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu5_28 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu5_29 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu5_30 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu5_31 bit5 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u

* bit 4, 16 units
xu4_0 bit4 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu4_1 bit4 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu4_2 bit4 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu4_3 bit4 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu4_4 bit4 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu4_5 bit4 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu4_6 bit4 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu4_7 bit4 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu4_8 bit4 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu4_9 bit4 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu4_10 bit4 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu4_11 bit4 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu4_12 bit4 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu4_13 bit4 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu4_14 bit4 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu4_15 bit4 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u

* bit 3, 8 units
xu3_0 bit3 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu3_1 bit3 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu3_2 bit3 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu3_3 bit3 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu3_4 bit3 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu3_5 bit3 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu3_6 bit3 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu3_7 bit3 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u

* bit 2, 4 units
xu2_0 bit2 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu2_1 bit2 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu2_2 bit2 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu2_3 bit2 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u

* bit 1, 2 units
xu1_0 bit1 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xu1_1 bit1 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u

* bit 0, 1 unit
xu0_0 bit0 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u

.ends
