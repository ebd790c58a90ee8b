.model slarim_model slarim
+ a_match=2.5815244
+ gm_rf=0.0079971863
+ i_rf_max=0.0019836158
+ f_c=1.3899378e+11
+ f_x=1.8787874e+11
+ a_lo_i=1.4602451
+ a_lo_q=1.4550732
+ v_steer_i=0.088465323
+ v_steer_q=0.086726684
+ r_load=182.46284
+ c_load=2.5617914e-13
+ a_buf=3.9380426
+ r_if=27.568957
+ v_if_cm=2.1237589
+ i_supply=0.012248851
+ v_offset=-0.0018307496
+ v_offset_lo=-0.00090875724
+ v_lo_ref=0.43729842
+ dac_lsb=0.003646989
+ dac_reach=0.11671816
