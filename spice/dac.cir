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
* A unit is one 0.25/2 finger at 4.9 uA. At this width its ratio to the reference holds within 1%
* over corners, where 0.5 um drifts by 5%, and the small gate area lets dac_ref settle quickly.
* Each bit is one device of unit fingers rather than repeated units, which cuts the whole bench's
* time by about a quarter. The kit scales threshold and mobility mismatch with the whole gate area,
* and 150 draws a bit gave the same current spread for both forms.
xu5 bit5 dac_ref gnd gnd sg13_hv_nmos w=8u l=2u ng=32 as=1.595p ad=1.52p ps=21.26u pd=20.16u   ; 32 units
xu4 bit4 dac_ref gnd gnd sg13_hv_nmos w=4u l=2u ng=16 as=0.835p ad=0.76p ps=11.18u pd=10.08u   ; 16 units
xu3 bit3 dac_ref gnd gnd sg13_hv_nmos w=2u l=2u ng=8 as=0.455p ad=0.38p ps=6.14u pd=5.04u      ; 8 units
xu2 bit2 dac_ref gnd gnd sg13_hv_nmos w=1u l=2u ng=4 as=0.265p ad=0.19p ps=3.62u pd=2.52u      ; 4 units
xu1 bit1 dac_ref gnd gnd sg13_hv_nmos w=0.5u l=2u ng=2 as=0.17p ad=0.095p ps=2.36u pd=1.26u    ; 2 units
xu0 bit0 dac_ref gnd gnd sg13_hv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u  ; 1 unit

.ends
