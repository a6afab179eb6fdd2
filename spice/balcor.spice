* Balcor column driver: analog core behind the phase level shifters

.subckt balcor vdda vddl vss ibias vcol vpre nc dl scan trim0 trim1 trim2 trim3 trim4 trim5
+ p_scan p_pre p_pre_b p_cbpre p_cbpre_b p_reg p_reg_b p_byp
+ p_byp_b p_ref p_ref_b p_park p_park_b p_sense p_sense_b p_bal
+ p_bal_b p_prog p_prog_b p_trim p_trim_b p_gm_c p_gm_c_b p_gm_m
+ p_gm_m_b p_gm_f p_gm_f_b p_upper p_upper_b p_bits0 p_bits0_b p_bits1
+ p_bits1_b p_bits2 p_bits2_b p_bits3 p_bits3_b p_bits4 p_bits4_b p_bits5
+ p_bits5_b p_bits6 p_bits6_b p_bits7 p_bits7_b p_bits8 p_bits8_b p_bits9
+ p_bits9_b

* scan window to the panel gate driver
xbscan scan p_scan vddl vss sg13g2_buf_1

* phases from the sequencer, buffered on vddl and shifted to vdda
xb_pre l_pre p_pre vddl vss sg13g2_buf_1
xb_pre_b l_pre_b p_pre_b vddl vss sg13g2_buf_1
xls_pre l_pre l_pre_b h_pre h_pre_b vdda vss level_shifter
xb_cbpre l_cbpre p_cbpre vddl vss sg13g2_buf_1
xb_cbpre_b l_cbpre_b p_cbpre_b vddl vss sg13g2_buf_1
xls_cbpre l_cbpre l_cbpre_b h_cbpre h_cbpre_b vdda vss level_shifter
xb_reg l_reg p_reg vddl vss sg13g2_buf_1
xb_reg_b l_reg_b p_reg_b vddl vss sg13g2_buf_1
xls_reg l_reg l_reg_b h_reg h_reg_b vdda vss level_shifter
xb_byp l_byp p_byp vddl vss sg13g2_buf_1
xb_byp_b l_byp_b p_byp_b vddl vss sg13g2_buf_1
xls_byp l_byp l_byp_b h_byp h_byp_b vdda vss level_shifter
xb_ref l_ref p_ref vddl vss sg13g2_buf_1
xb_ref_b l_ref_b p_ref_b vddl vss sg13g2_buf_1
xls_ref l_ref l_ref_b h_ref h_ref_b vdda vss level_shifter
xb_park l_park p_park vddl vss sg13g2_buf_1
xb_park_b l_park_b p_park_b vddl vss sg13g2_buf_1
xls_park l_park l_park_b h_park h_park_b vdda vss level_shifter
xb_sense l_sense p_sense vddl vss sg13g2_buf_1
xb_sense_b l_sense_b p_sense_b vddl vss sg13g2_buf_1
xls_sense l_sense l_sense_b h_sense h_sense_b vdda vss level_shifter
xb_bal l_bal p_bal vddl vss sg13g2_buf_1
xb_bal_b l_bal_b p_bal_b vddl vss sg13g2_buf_1
xls_bal l_bal l_bal_b h_bal h_bal_b vdda vss level_shifter
xb_prog l_prog p_prog vddl vss sg13g2_buf_1
xb_prog_b l_prog_b p_prog_b vddl vss sg13g2_buf_1
xls_prog l_prog l_prog_b h_prog h_prog_b vdda vss level_shifter
xb_trim l_trim p_trim vddl vss sg13g2_buf_1
xb_trim_b l_trim_b p_trim_b vddl vss sg13g2_buf_1
xls_trim l_trim l_trim_b h_trim h_trim_b vdda vss level_shifter
xb_gm_c l_gm_c p_gm_c vddl vss sg13g2_buf_1
xb_gm_c_b l_gm_c_b p_gm_c_b vddl vss sg13g2_buf_1
xls_gm_c l_gm_c l_gm_c_b h_gm_c h_gm_c_b vdda vss level_shifter
xb_gm_m l_gm_m p_gm_m vddl vss sg13g2_buf_1
xb_gm_m_b l_gm_m_b p_gm_m_b vddl vss sg13g2_buf_1
xls_gm_m l_gm_m l_gm_m_b h_gm_m h_gm_m_b vdda vss level_shifter
xb_gm_f l_gm_f p_gm_f vddl vss sg13g2_buf_1
xb_gm_f_b l_gm_f_b p_gm_f_b vddl vss sg13g2_buf_1
xls_gm_f l_gm_f l_gm_f_b h_gm_f h_gm_f_b vdda vss level_shifter
xb_upper l_upper p_upper vddl vss sg13g2_buf_1
xb_upper_b l_upper_b p_upper_b vddl vss sg13g2_buf_1
xls_upper l_upper l_upper_b h_upper h_upper_b vdda vss level_shifter
xb_bits0 l_bits0 p_bits0 vddl vss sg13g2_buf_1
xb_bits0_b l_bits0_b p_bits0_b vddl vss sg13g2_buf_1
xls_bits0 l_bits0 l_bits0_b h_bits0 h_bits0_b vdda vss level_shifter
xb_bits1 l_bits1 p_bits1 vddl vss sg13g2_buf_1
xb_bits1_b l_bits1_b p_bits1_b vddl vss sg13g2_buf_1
xls_bits1 l_bits1 l_bits1_b h_bits1 h_bits1_b vdda vss level_shifter
xb_bits2 l_bits2 p_bits2 vddl vss sg13g2_buf_1
xb_bits2_b l_bits2_b p_bits2_b vddl vss sg13g2_buf_1
xls_bits2 l_bits2 l_bits2_b h_bits2 h_bits2_b vdda vss level_shifter
xb_bits3 l_bits3 p_bits3 vddl vss sg13g2_buf_1
xb_bits3_b l_bits3_b p_bits3_b vddl vss sg13g2_buf_1
xls_bits3 l_bits3 l_bits3_b h_bits3 h_bits3_b vdda vss level_shifter
xb_bits4 l_bits4 p_bits4 vddl vss sg13g2_buf_1
xb_bits4_b l_bits4_b p_bits4_b vddl vss sg13g2_buf_1
xls_bits4 l_bits4 l_bits4_b h_bits4 h_bits4_b vdda vss level_shifter
xb_bits5 l_bits5 p_bits5 vddl vss sg13g2_buf_1
xb_bits5_b l_bits5_b p_bits5_b vddl vss sg13g2_buf_1
xls_bits5 l_bits5 l_bits5_b h_bits5 h_bits5_b vdda vss level_shifter
xb_bits6 l_bits6 p_bits6 vddl vss sg13g2_buf_1
xb_bits6_b l_bits6_b p_bits6_b vddl vss sg13g2_buf_1
xls_bits6 l_bits6 l_bits6_b h_bits6 h_bits6_b vdda vss level_shifter
xb_bits7 l_bits7 p_bits7 vddl vss sg13g2_buf_1
xb_bits7_b l_bits7_b p_bits7_b vddl vss sg13g2_buf_1
xls_bits7 l_bits7 l_bits7_b h_bits7 h_bits7_b vdda vss level_shifter
xb_bits8 l_bits8 p_bits8 vddl vss sg13g2_buf_1
xb_bits8_b l_bits8_b p_bits8_b vddl vss sg13g2_buf_1
xls_bits8 l_bits8 l_bits8_b h_bits8 h_bits8_b vdda vss level_shifter
xb_bits9 l_bits9 p_bits9 vddl vss sg13g2_buf_1
xb_bits9_b l_bits9_b p_bits9_b vddl vss sg13g2_buf_1
xls_bits9 l_bits9 l_bits9_b h_bits9 h_bits9_b vdda vss level_shifter

* analog core, with the sense and Gm inputs tied to NC and ns
xcore vdda vss ibias vcol vpre nc nc ns ns dl rego rego
+ trim0 trim1 trim2 trim3 trim4 trim5 h_pre h_pre_b
+ h_cbpre h_cbpre_b h_reg h_reg_b h_byp h_byp_b h_ref h_ref_b
+ h_park h_park_b h_sense h_sense_b h_bal h_bal_b h_prog h_prog_b
+ h_trim h_trim_b h_gm_c h_gm_c_b h_gm_m h_gm_m_b h_gm_f h_gm_f_b
+ h_upper h_upper_b h_bits0 h_bits0_b h_bits1 h_bits1_b h_bits2 h_bits2_b h_bits3 h_bits3_b
+ h_bits4 h_bits4_b h_bits5 h_bits5_b h_bits6 h_bits6_b h_bits7 h_bits7_b
+ h_bits8 h_bits8_b h_bits9 h_bits9_b
+ balcor_core
.ends balcor
