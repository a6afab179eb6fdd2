Balcor program bench: one line at the row's code, Icol and mobility
.param data_code=1000 icol=183e-6 t_addr_us=4 pixel_mu=30
.param vdd=3.3 vddl=1.2

* line timing, 50 ns clock
.param tc=50n t0=1u tr=1n
.param np={t_addr_us*20-10}
.param hi={data_code >= 128 ? 1 : 0} lo={1-hi}
.param b0={floor(data_code/1)-2*floor(data_code/2)}
.param b1={floor(data_code/2)-2*floor(data_code/4)}
.param b2={floor(data_code/4)-2*floor(data_code/8)}
.param b3={floor(data_code/8)-2*floor(data_code/16)}
.param b4={floor(data_code/16)-2*floor(data_code/32)}
.param b5={floor(data_code/32)-2*floor(data_code/64)}
.param b6={floor(data_code/64)-2*floor(data_code/128)}
.param b7={floor(data_code/128)-2*floor(data_code/256)}
.param b8={floor(data_code/256)-2*floor(data_code/512)}
.param b9={floor(data_code/512)-2*floor(data_code/1024)}

* codes below 128 open the program step at eight times their current
.param boost_code={data_code < 128 ? data_code*8 : data_code} nboost=40
.param c0={floor(boost_code/1)-2*floor(boost_code/2)}
.param c1={floor(boost_code/2)-2*floor(boost_code/4)}
.param c2={floor(boost_code/4)-2*floor(boost_code/8)}
.param c3={floor(boost_code/8)-2*floor(boost_code/16)}
.param c4={floor(boost_code/16)-2*floor(boost_code/32)}
.param c5={floor(boost_code/32)-2*floor(boost_code/64)}
.param c6={floor(boost_code/64)-2*floor(boost_code/128)}
.param c7={floor(boost_code/128)-2*floor(boost_code/256)}
.param c8={floor(boost_code/256)-2*floor(boost_code/512)}
.param c9={floor(boost_code/512)-2*floor(boost_code/1024)}
.param t_meas={t0+(98+np)*tc-5n} t_end={t0+(104+np)*tc}

.include spice/balcor_core.spice
.include spice/balcor.spice
.include benches/panel.spice

* supplies and references, each with a source impedance
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vcol_src vcol_s 0 1.8
rcol vcol_s vcol 100
vpre_src vpre_s 0 0.4
rpre vpre_s vpre 100
iibias vdda ibias 10u
ribias ibias 0 1g
vtrim5 trim5 0 {vdd}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* macro and panel
xbalcor vdda vddl 0 ibias vcol vpre nc dl scan trim0 trim1 trim2 trim3 trim4 trim5
+ p_scan p_pre p_pre_b p_cbpre p_cbpre_b p_reg p_reg_b p_byp
+ p_byp_b p_ref p_ref_b p_park p_park_b p_sense p_sense_b p_bal
+ p_bal_b p_prog p_prog_b p_trim p_trim_b p_gm_c p_gm_c_b p_gm_m
+ p_gm_m_b p_gm_f p_gm_f_b p_bits0 p_bits0_b p_bits1 p_bits1_b p_bits2
+ p_bits2_b p_bits3 p_bits3_b p_bits4 p_bits4_b p_bits5 p_bits5_b p_bits6
+ p_bits6_b p_bits7 p_bits7_b p_bits8 p_bits8_b p_bits9 p_bits9_b balcor
xpanel nc dl scan 0 pixel_source panel icol={icol} mu={pixel_mu}
vpix pixel_source 0 0

* row values for the control block
vcode code 0 {data_code}
vtmeas tmeas 0 {t_meas}
vtend tend 0 {t_end}

* phases as the sequencer makes them, through 100 Ohm
vp_scan s_scan 0 pwl(0 {0} {t0+(0)*tc} {0} {t0+(0)*tc+tr} {vddl*1} {t0+((9+1))*tc} {vddl*1} {t0+((9+1))*tc+tr} {0} {t0+(92)*tc} {0} {t0+(92)*tc+tr} {vddl*1} {t0+((91+np+1))*tc} {vddl*1} {t0+((91+np+1))*tc+tr} {0})
rp_scan s_scan p_scan 100
vp_pre s_pre 0 pwl(0 {vddl} {t0+(91)*tc} {vddl} {t0+(91)*tc+tr} {vddl*(1-1)} {t0+((100+np+1))*tc} {vddl*(1-1)} {t0+((100+np+1))*tc+tr} {vddl})
rp_pre s_pre p_pre 100
vp_pre_b s_pre_b 0 pwl(0 {vddl-(vddl)} {t0+(91)*tc} {vddl-(vddl)} {t0+(91)*tc+tr} {vddl-(vddl*(1-1))} {t0+((100+np+1))*tc} {vddl-(vddl*(1-1))} {t0+((100+np+1))*tc+tr} {vddl-(vddl)})
rp_pre_b s_pre_b p_pre_b 100
vp_cbpre s_cbpre 0 pwl(0 {vddl} {t0+(19)*tc} {vddl} {t0+(19)*tc+tr} {vddl*(1-1)} {t0+((100+np+1))*tc} {vddl*(1-1)} {t0+((100+np+1))*tc+tr} {vddl})
rp_cbpre s_cbpre p_cbpre 100
vp_cbpre_b s_cbpre_b 0 pwl(0 {vddl-(vddl)} {t0+(19)*tc} {vddl-(vddl)} {t0+(19)*tc+tr} {vddl-(vddl*(1-1))} {t0+((100+np+1))*tc} {vddl-(vddl*(1-1))} {t0+((100+np+1))*tc+tr} {vddl-(vddl)})
rp_cbpre_b s_cbpre_b p_cbpre_b 100
vp_reg s_reg 0 pwl(0 {vddl} {t0+(43)*tc} {vddl} {t0+(43)*tc+tr} {vddl*(1-1)} {t0+((100+np+1))*tc} {vddl*(1-1)} {t0+((100+np+1))*tc+tr} {vddl})
rp_reg s_reg p_reg 100
vp_reg_b s_reg_b 0 pwl(0 {vddl-(vddl)} {t0+(43)*tc} {vddl-(vddl)} {t0+(43)*tc+tr} {vddl-(vddl*(1-1))} {t0+((100+np+1))*tc} {vddl-(vddl*(1-1))} {t0+((100+np+1))*tc+tr} {vddl-(vddl)})
rp_reg_b s_reg_b p_reg_b 100
vp_byp s_byp 0 pwl(0 {0} {t0+(44)*tc} {0} {t0+(44)*tc+tr} {vddl*1} {t0+((99+np+1))*tc} {vddl*1} {t0+((99+np+1))*tc+tr} {0})
rp_byp s_byp p_byp 100
vp_byp_b s_byp_b 0 pwl(0 {vddl-(0)} {t0+(44)*tc} {vddl-(0)} {t0+(44)*tc+tr} {vddl-(vddl*1)} {t0+((99+np+1))*tc} {vddl-(vddl*1)} {t0+((99+np+1))*tc+tr} {vddl-(0)})
rp_byp_b s_byp_b p_byp_b 100
vp_ref s_ref 0 pwl(0 {vddl} {t0+(43)*tc} {vddl} {t0+(43)*tc+tr} {vddl*(1-1)} {t0+((100+np+1))*tc} {vddl*(1-1)} {t0+((100+np+1))*tc+tr} {vddl})
rp_ref s_ref p_ref 100
vp_ref_b s_ref_b 0 pwl(0 {vddl-(vddl)} {t0+(43)*tc} {vddl-(vddl)} {t0+(43)*tc+tr} {vddl-(vddl*(1-1))} {t0+((100+np+1))*tc} {vddl-(vddl*(1-1))} {t0+((100+np+1))*tc+tr} {vddl-(vddl)})
rp_ref_b s_ref_b p_ref_b 100
vp_park s_park 0 pwl(0 {vddl} {t0+(44)*tc} {vddl} {t0+(44)*tc+tr} {vddl*(1-1)} {t0+((99+np+1))*tc} {vddl*(1-1)} {t0+((99+np+1))*tc+tr} {vddl})
rp_park s_park p_park 100
vp_park_b s_park_b 0 pwl(0 {vddl-(vddl)} {t0+(44)*tc} {vddl-(vddl)} {t0+(44)*tc+tr} {vddl-(vddl*(1-1))} {t0+((99+np+1))*tc} {vddl-(vddl*(1-1))} {t0+((99+np+1))*tc+tr} {vddl-(vddl)})
rp_park_b s_park_b p_park_b 100
vp_sense s_sense 0 pwl(0 {0} {t0+(45)*tc} {0} {t0+(45)*tc+tr} {vddl*1} {t0+((98+np+1))*tc} {vddl*1} {t0+((98+np+1))*tc+tr} {0})
rp_sense s_sense p_sense 100
vp_sense_b s_sense_b 0 pwl(0 {vddl-(0)} {t0+(45)*tc} {vddl-(0)} {t0+(45)*tc+tr} {vddl-(vddl*1)} {t0+((98+np+1))*tc} {vddl-(vddl*1)} {t0+((98+np+1))*tc+tr} {vddl-(0)})
rp_sense_b s_sense_b p_sense_b 100
vp_bal s_bal 0 pwl(0 {0} {t0+(46)*tc} {0} {t0+(46)*tc+tr} {vddl*1} {t0+((89+1))*tc} {vddl*1} {t0+((89+1))*tc+tr} {0})
rp_bal s_bal p_bal 100
vp_bal_b s_bal_b 0 pwl(0 {vddl-(0)} {t0+(46)*tc} {vddl-(0)} {t0+(46)*tc+tr} {vddl-(vddl*1)} {t0+((89+1))*tc} {vddl-(vddl*1)} {t0+((89+1))*tc+tr} {vddl-(0)})
rp_bal_b s_bal_b p_bal_b 100
vp_prog s_prog 0 pwl(0 {0} {t0+(92)*tc} {0} {t0+(92)*tc+tr} {vddl*1} {t0+((97+np+1))*tc} {vddl*1} {t0+((97+np+1))*tc+tr} {0})
rp_prog s_prog p_prog 100
vp_prog_b s_prog_b 0 pwl(0 {vddl-(0)} {t0+(92)*tc} {vddl-(0)} {t0+(92)*tc+tr} {vddl-(vddl*1)} {t0+((97+np+1))*tc} {vddl-(vddl*1)} {t0+((97+np+1))*tc+tr} {vddl-(0)})
rp_prog_b s_prog_b p_prog_b 100
vp_trim s_trim 0 pwl(0 {0} {t0+(92)*tc} {0} {t0+(92)*tc+tr} {vddl*1} {t0+((97+np+1))*tc} {vddl*1} {t0+((97+np+1))*tc+tr} {0})
rp_trim s_trim p_trim 100
vp_trim_b s_trim_b 0 pwl(0 {vddl-(0)} {t0+(92)*tc} {vddl-(0)} {t0+(92)*tc+tr} {vddl-(vddl*1)} {t0+((97+np+1))*tc} {vddl-(vddl*1)} {t0+((97+np+1))*tc+tr} {vddl-(0)})
rp_trim_b s_trim_b p_trim_b 100
vp_gm_m s_gm_m 0 pwl(0 {0} {t0+(46)*tc} {0} {t0+(46)*tc+tr} {vddl*1} {t0+((69+1))*tc} {vddl*1} {t0+((69+1))*tc+tr} {0} {t0+(112)*tc} {0} {t0+(112)*tc+tr} {vddl*hi} {t0+((71+np+1))*tc} {vddl*hi} {t0+((71+np+1))*tc+tr} {0})
rp_gm_m s_gm_m p_gm_m 100
vp_gm_m_b s_gm_m_b 0 pwl(0 {vddl-(0)} {t0+(46)*tc} {vddl-(0)} {t0+(46)*tc+tr} {vddl-(vddl*1)} {t0+((69+1))*tc} {vddl-(vddl*1)} {t0+((69+1))*tc+tr} {vddl-(0)} {t0+(112)*tc} {vddl-(0)} {t0+(112)*tc+tr} {vddl-(vddl*hi)} {t0+((71+np+1))*tc} {vddl-(vddl*hi)} {t0+((71+np+1))*tc+tr} {vddl-(0)})
rp_gm_m_b s_gm_m_b p_gm_m_b 100
vp_gm_f s_gm_f 0 pwl(0 {0} {t0+(70)*tc} {0} {t0+(70)*tc+tr} {vddl*1} {t0+((89+1))*tc} {vddl*1} {t0+((89+1))*tc+tr} {0} {t0+(72+np)*tc} {0} {t0+(72+np)*tc+tr} {vddl*hi} {t0+((97+np+1))*tc} {vddl*hi} {t0+((97+np+1))*tc+tr} {0})
rp_gm_f s_gm_f p_gm_f 100
vp_gm_f_b s_gm_f_b 0 pwl(0 {vddl-(0)} {t0+(70)*tc} {vddl-(0)} {t0+(70)*tc+tr} {vddl-(vddl*1)} {t0+((89+1))*tc} {vddl-(vddl*1)} {t0+((89+1))*tc+tr} {vddl-(0)} {t0+(72+np)*tc} {vddl-(0)} {t0+(72+np)*tc+tr} {vddl-(vddl*hi)} {t0+((97+np+1))*tc} {vddl-(vddl*hi)} {t0+((97+np+1))*tc+tr} {vddl-(0)})
rp_gm_f_b s_gm_f_b p_gm_f_b 100
vp_bits0 s_bits0 0 pwl(0 {vddl*0} {t0+92*tc} {vddl*0} {t0+92*tc+tr} {vddl*c0} {t0+(92+nboost)*tc} {vddl*c0} {t0+(92+nboost)*tc+tr} {vddl*b0} {t0+(98+np)*tc} {vddl*b0} {t0+(98+np)*tc+tr} {vddl*0})
rp_bits0 s_bits0 p_bits0 100
vp_bits0_b s_bits0_b 0 pwl(0 {vddl-vddl*0} {t0+92*tc} {vddl-vddl*0} {t0+92*tc+tr} {vddl-vddl*c0} {t0+(92+nboost)*tc} {vddl-vddl*c0} {t0+(92+nboost)*tc+tr} {vddl-vddl*b0} {t0+(98+np)*tc} {vddl-vddl*b0} {t0+(98+np)*tc+tr} {vddl-vddl*0})
rp_bits0_b s_bits0_b p_bits0_b 100
vp_bits1 s_bits1 0 pwl(0 {vddl*0} {t0+92*tc} {vddl*0} {t0+92*tc+tr} {vddl*c1} {t0+(92+nboost)*tc} {vddl*c1} {t0+(92+nboost)*tc+tr} {vddl*b1} {t0+(98+np)*tc} {vddl*b1} {t0+(98+np)*tc+tr} {vddl*0})
rp_bits1 s_bits1 p_bits1 100
vp_bits1_b s_bits1_b 0 pwl(0 {vddl-vddl*0} {t0+92*tc} {vddl-vddl*0} {t0+92*tc+tr} {vddl-vddl*c1} {t0+(92+nboost)*tc} {vddl-vddl*c1} {t0+(92+nboost)*tc+tr} {vddl-vddl*b1} {t0+(98+np)*tc} {vddl-vddl*b1} {t0+(98+np)*tc+tr} {vddl-vddl*0})
rp_bits1_b s_bits1_b p_bits1_b 100
vp_bits2 s_bits2 0 pwl(0 {vddl*0} {t0+92*tc} {vddl*0} {t0+92*tc+tr} {vddl*c2} {t0+(92+nboost)*tc} {vddl*c2} {t0+(92+nboost)*tc+tr} {vddl*b2} {t0+(98+np)*tc} {vddl*b2} {t0+(98+np)*tc+tr} {vddl*0})
rp_bits2 s_bits2 p_bits2 100
vp_bits2_b s_bits2_b 0 pwl(0 {vddl-vddl*0} {t0+92*tc} {vddl-vddl*0} {t0+92*tc+tr} {vddl-vddl*c2} {t0+(92+nboost)*tc} {vddl-vddl*c2} {t0+(92+nboost)*tc+tr} {vddl-vddl*b2} {t0+(98+np)*tc} {vddl-vddl*b2} {t0+(98+np)*tc+tr} {vddl-vddl*0})
rp_bits2_b s_bits2_b p_bits2_b 100
vp_bits3 s_bits3 0 pwl(0 {vddl*0} {t0+92*tc} {vddl*0} {t0+92*tc+tr} {vddl*c3} {t0+(92+nboost)*tc} {vddl*c3} {t0+(92+nboost)*tc+tr} {vddl*b3} {t0+(98+np)*tc} {vddl*b3} {t0+(98+np)*tc+tr} {vddl*0})
rp_bits3 s_bits3 p_bits3 100
vp_bits3_b s_bits3_b 0 pwl(0 {vddl-vddl*0} {t0+92*tc} {vddl-vddl*0} {t0+92*tc+tr} {vddl-vddl*c3} {t0+(92+nboost)*tc} {vddl-vddl*c3} {t0+(92+nboost)*tc+tr} {vddl-vddl*b3} {t0+(98+np)*tc} {vddl-vddl*b3} {t0+(98+np)*tc+tr} {vddl-vddl*0})
rp_bits3_b s_bits3_b p_bits3_b 100
vp_bits4 s_bits4 0 pwl(0 {vddl*0} {t0+92*tc} {vddl*0} {t0+92*tc+tr} {vddl*c4} {t0+(92+nboost)*tc} {vddl*c4} {t0+(92+nboost)*tc+tr} {vddl*b4} {t0+(98+np)*tc} {vddl*b4} {t0+(98+np)*tc+tr} {vddl*0})
rp_bits4 s_bits4 p_bits4 100
vp_bits4_b s_bits4_b 0 pwl(0 {vddl-vddl*0} {t0+92*tc} {vddl-vddl*0} {t0+92*tc+tr} {vddl-vddl*c4} {t0+(92+nboost)*tc} {vddl-vddl*c4} {t0+(92+nboost)*tc+tr} {vddl-vddl*b4} {t0+(98+np)*tc} {vddl-vddl*b4} {t0+(98+np)*tc+tr} {vddl-vddl*0})
rp_bits4_b s_bits4_b p_bits4_b 100
vp_bits5 s_bits5 0 pwl(0 {vddl*0} {t0+92*tc} {vddl*0} {t0+92*tc+tr} {vddl*c5} {t0+(92+nboost)*tc} {vddl*c5} {t0+(92+nboost)*tc+tr} {vddl*b5} {t0+(98+np)*tc} {vddl*b5} {t0+(98+np)*tc+tr} {vddl*0})
rp_bits5 s_bits5 p_bits5 100
vp_bits5_b s_bits5_b 0 pwl(0 {vddl-vddl*0} {t0+92*tc} {vddl-vddl*0} {t0+92*tc+tr} {vddl-vddl*c5} {t0+(92+nboost)*tc} {vddl-vddl*c5} {t0+(92+nboost)*tc+tr} {vddl-vddl*b5} {t0+(98+np)*tc} {vddl-vddl*b5} {t0+(98+np)*tc+tr} {vddl-vddl*0})
rp_bits5_b s_bits5_b p_bits5_b 100
vp_bits6 s_bits6 0 pwl(0 {vddl*0} {t0+92*tc} {vddl*0} {t0+92*tc+tr} {vddl*c6} {t0+(92+nboost)*tc} {vddl*c6} {t0+(92+nboost)*tc+tr} {vddl*b6} {t0+(98+np)*tc} {vddl*b6} {t0+(98+np)*tc+tr} {vddl*0})
rp_bits6 s_bits6 p_bits6 100
vp_bits6_b s_bits6_b 0 pwl(0 {vddl-vddl*0} {t0+92*tc} {vddl-vddl*0} {t0+92*tc+tr} {vddl-vddl*c6} {t0+(92+nboost)*tc} {vddl-vddl*c6} {t0+(92+nboost)*tc+tr} {vddl-vddl*b6} {t0+(98+np)*tc} {vddl-vddl*b6} {t0+(98+np)*tc+tr} {vddl-vddl*0})
rp_bits6_b s_bits6_b p_bits6_b 100
vp_bits7 s_bits7 0 pwl(0 {vddl*0} {t0+92*tc} {vddl*0} {t0+92*tc+tr} {vddl*c7} {t0+(92+nboost)*tc} {vddl*c7} {t0+(92+nboost)*tc+tr} {vddl*b7} {t0+(98+np)*tc} {vddl*b7} {t0+(98+np)*tc+tr} {vddl*0})
rp_bits7 s_bits7 p_bits7 100
vp_bits7_b s_bits7_b 0 pwl(0 {vddl-vddl*0} {t0+92*tc} {vddl-vddl*0} {t0+92*tc+tr} {vddl-vddl*c7} {t0+(92+nboost)*tc} {vddl-vddl*c7} {t0+(92+nboost)*tc+tr} {vddl-vddl*b7} {t0+(98+np)*tc} {vddl-vddl*b7} {t0+(98+np)*tc+tr} {vddl-vddl*0})
rp_bits7_b s_bits7_b p_bits7_b 100
vp_bits8 s_bits8 0 pwl(0 {vddl*0} {t0+92*tc} {vddl*0} {t0+92*tc+tr} {vddl*c8} {t0+(92+nboost)*tc} {vddl*c8} {t0+(92+nboost)*tc+tr} {vddl*b8} {t0+(98+np)*tc} {vddl*b8} {t0+(98+np)*tc+tr} {vddl*0})
rp_bits8 s_bits8 p_bits8 100
vp_bits8_b s_bits8_b 0 pwl(0 {vddl-vddl*0} {t0+92*tc} {vddl-vddl*0} {t0+92*tc+tr} {vddl-vddl*c8} {t0+(92+nboost)*tc} {vddl-vddl*c8} {t0+(92+nboost)*tc+tr} {vddl-vddl*b8} {t0+(98+np)*tc} {vddl-vddl*b8} {t0+(98+np)*tc+tr} {vddl-vddl*0})
rp_bits8_b s_bits8_b p_bits8_b 100
vp_bits9 s_bits9 0 pwl(0 {vddl*0} {t0+92*tc} {vddl*0} {t0+92*tc+tr} {vddl*c9} {t0+(92+nboost)*tc} {vddl*c9} {t0+(92+nboost)*tc+tr} {vddl*b9} {t0+(98+np)*tc} {vddl*b9} {t0+(98+np)*tc+tr} {vddl*0})
rp_bits9 s_bits9 p_bits9 100
vp_bits9_b s_bits9_b 0 pwl(0 {vddl-vddl*0} {t0+92*tc} {vddl-vddl*0} {t0+92*tc+tr} {vddl-vddl*c9} {t0+(92+nboost)*tc} {vddl-vddl*c9} {t0+(92+nboost)*tc+tr} {vddl-vddl*b9} {t0+(98+np)*tc} {vddl-vddl*b9} {t0+(98+np)*tc+tr} {vddl-vddl*0})
rp_bits9_b s_bits9_b p_bits9_b 100
vp_gm_c s_gm_c 0 pwl(0 {0} {t0+92*tc} {0} {t0+92*tc+tr} {vddl} {t0+112*tc} {vddl} {t0+112*tc+tr} {vddl*lo} {t0+(98+np)*tc} {vddl*lo} {t0+(98+np)*tc+tr} {0})
rp_gm_c s_gm_c p_gm_c 100
vp_gm_c_b s_gm_c_b 0 pwl(0 {vddl-(0)} {t0+92*tc} {vddl-(0)} {t0+92*tc+tr} {vddl-(vddl)} {t0+112*tc} {vddl-(vddl)} {t0+112*tc+tr} {vddl-(vddl*lo)} {t0+(98+np)*tc} {vddl-(vddl*lo)} {t0+(98+np)*tc+tr} {vddl-(0)})
rp_gm_c_b s_gm_c_b p_gm_c_b 100

.option rshunt=1e12
.tran 10n {t_end}
.save i(vpix) v(code) v(tmeas) v(tend) v(nc) v(dl) v(xpanel.gate)

.control
set num_threads=1
run
let tm = v(tmeas)[0]
meas tran ipix find i(vpix) at=$&tm
let ipix_na = ipix*1e9
meas tran dl_end find v(dl) at=$&tm
let idata_na = v(code)[0]
echo "ipix_na = $&ipix_na"
if idata_na > 0
  let err_pct = (ipix_na - idata_na)/idata_na*100
  echo "err_pct = $&err_pct"
end
let sim_us = v(tend)[0]*1e6
echo "sim_us = $&sim_us"
rusage time
.endc
.end
