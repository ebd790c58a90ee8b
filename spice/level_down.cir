.subckt level_down vdd_logic gnd qb cmp
xpull_down cmp qb gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; 3.3 V of gate drive, minimum size is fast
xpull_up cmp qb vdd_logic vdd_logic sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; only 1.2 V of gate drive, wider loads qb more than it gains
cwire cmp gnd 3f                                                                                        ; wire estimate to the logic
.ends
