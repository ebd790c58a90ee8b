.model slarim_model slarim
+ a_match=2.5815244
+ gm_rf=0.0058093816
+ i_rf_max=0.0013968008
+ f_x=2.2043205e+11
+ q_x=0.59979054
+ t_x=5.6139105e-13
+ a_lo_i=1.3985818
+ a_lo_q=1.3984756
+ v_steer_i=0.088465323
+ v_steer_q=0.086726684
+ r_load=182.46284
+ c_load=2.5617914e-13
+ a_buf=3.9380426
+ r_if=27.568957
+ v_if_cm=2.1237589
+ i_supply=0.012248851
+ v_offset=-0.0019316933
+ v_offset_lo=-0.00095886422
+ v_lo_ref=0.41955862
+ dac_lsb=0.0038480764
+ dac_reach=0.12315376
