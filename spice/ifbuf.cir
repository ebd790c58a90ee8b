.subckt ifbuf vcc gnd inp inn outp outn buf_ref

* MIRROR REFERENCE
xref buf_ref buf_ref gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 100 uA port load

* LEVEL SHIFT
* The pair bases sit 0.28 V below the core loads, which keeps the pair above 0.5 V VCE at 3.135 V
* and -20 C with 170 mV in and the DAC at code 0. The 200 uA a side is drawn from the core loads.
xrs1 inp base_p gnd rppd w=4u l=21.3u b=0      ; 1.4 kohm, the shift tracks rppd through buf_ref
xrs2 inn base_n gnd rppd w=4u l=21.3u b=0
xsh1 base_p buf_ref gnd gnd sg13_hv_nmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u   ; 200 uA, long for matching
xsh2 base_n buf_ref gnd gnd sg13_hv_nmos w=32u l=4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* DEGENERATED PAIR
* Four Nx=1 instances a side, because the kit draws area mismatch per instance whatever Nx.
* This halves the pair's offset against one Nx=4 device with the same emitter area.
xq1a pair_n base_p emitter_p gnd npn13G2 Nx=1  ; 0.25 mA each
xq1b pair_n base_p emitter_p gnd npn13G2 Nx=1
xq1c pair_n base_p emitter_p gnd npn13G2 Nx=1
xq1d pair_n base_p emitter_p gnd npn13G2 Nx=1
xq2a pair_p base_n emitter_n gnd npn13G2 Nx=1
xq2b pair_p base_n emitter_n gnd npn13G2 Nx=1
xq2c pair_p base_n emitter_n gnd npn13G2 Nx=1
xq2d pair_p base_n emitter_n gnd npn13G2 Nx=1
xre1 emitter_p tail gnd rppd w=8u l=1.08u b=0  ; 44 ohm, gain 4 with the PTAT tail
xre2 emitter_n tail gnd rppd w=8u l=1.08u b=0
xtail tail buf_ref gnd gnd sg13_hv_nmos w=80u l=1u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u   ; 20 reference fingers, 2 mA
ctail tail gnd 5f                              ; wire estimate

* LOADS
xrc1 vcc pair_p gnd rppd w=4u l=4.95u b=0      ; 340 ohm, gain 4 for a 3.6 mV DAC step at the output
xrc2 vcc pair_n gnd rppd w=4u l=4.95u b=0
cpair1 pair_p gnd 4f                           ; wire estimate
cpair2 pair_n gnd 4f                           ; wire estimate

* FOLLOWERS
xq3a follower_p pair_p outp gnd npn13G2 Nx=1   ; 0.375 mA each, split for matching as in the pair
xq3b follower_p pair_p outp gnd npn13G2 Nx=1
xq3c follower_p pair_p outp gnd npn13G2 Nx=1
xq3d follower_p pair_p outp gnd npn13G2 Nx=1
xq4a follower_n pair_n outn gnd npn13G2 Nx=1
xq4b follower_n pair_n outn gnd npn13G2 Nx=1
xq4c follower_n pair_n outn gnd npn13G2 Nx=1
xq4d follower_n pair_n outn gnd npn13G2 Nx=1
xrf1 vcc follower_p gnd rppd w=4u l=2.2u b=0   ; 160 ohm keeps VCE under 1.35 V at 3.465 V and -20 C
xrf2 vcc follower_n gnd rppd w=4u l=2.2u b=0
xsink1 outp buf_ref gnd gnd sg13_hv_nmos w=60u l=1u ng=15 as=12p ad=12p ps=70u pd=70u   ; 15 reference fingers, 1.5 mA
xsink2 outn buf_ref gnd gnd sg13_hv_nmos w=60u l=1u ng=15 as=12p ad=12p ps=70u pd=70u
cout1 outp gnd 8f                              ; wire estimate to the pads and comparator
cout2 outn gnd 8f                              ; wire estimate to the pads and comparator

.ends
