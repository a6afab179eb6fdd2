* Balcor analog core: bias, Reg, front and DAC, with vdda-level phases

.subckt balcor_core vdda vss ibias vcol vpre nc ncs ns gmin dl rego rego_ota
+ trim0 trim1 trim2 trim3 trim4 trim5 h_pre h_pre_b
+ h_cbpre h_cbpre_b h_reg h_reg_b h_byp h_byp_b h_ref h_ref_b
+ h_park h_park_b h_sense h_sense_b h_bal h_bal_b h_prog h_prog_b
+ h_trim h_trim_b h_gm_c h_gm_c_b h_gm_m h_gm_m_b h_gm_f h_gm_f_b
+ h_upper h_upper_b h_bits0 h_bits0_b h_bits1 h_bits1_b h_bits2 h_bits2_b h_bits3 h_bits3_b
+ h_bits4 h_bits4_b h_bits5 h_bits5_b h_bits6 h_bits6_b h_bits7 h_bits7_b
+ h_bits8 h_bits8_b h_bits9 h_bits9_b

* bias and column regulator
xbias ibias ib_reg ib_a1 ib_gm ib_s ib_dac vdda vss bias
xreg nc vcol rego_ota vdda ib_reg vdda vss reg_ota

* column front
xfront nc ncs ns gmin dl vcol vpre rego ib_a1 ib_gm ib_s
+ trim0 trim1 trim2 trim3 trim4 trim5 h_pre h_pre_b
+ h_cbpre h_cbpre_b h_reg h_reg_b h_byp h_byp_b h_ref h_ref_b
+ h_park h_park_b h_sense h_sense_b h_bal h_bal_b h_prog h_prog_b
+ h_trim h_trim_b h_gm_c h_gm_c_b h_gm_m h_gm_m_b h_gm_f h_gm_f_b
+ h_upper vdda vss
+ front

* data DAC, dumping at vcol
xdac nc vcol h_bits0 h_bits1 h_bits2 h_bits3 h_bits4 h_bits5 h_bits6 h_bits7 h_bits8 h_bits9
+ h_bits0_b h_bits1_b h_bits2_b h_bits3_b h_bits4_b h_bits5_b h_bits6_b h_bits7_b h_bits8_b h_bits9_b ib_dac vdda vss dac
.ends balcor_core
