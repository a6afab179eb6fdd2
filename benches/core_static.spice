* Static phases, supplies and references for block-level benches of balcor_core
* A deck sets .param on_NAME (1 closes the phase) and code, trim_code, vdd before including this.

* Held nodes sit on capacitors and switches that are off, which leaves the operating
* point without a DC path; 100 GOhm to ground on every node gives one (1 TOhm still
* failed the A1 loop's operating point at tt, Icol 10 uA, mobility 3). Only the static
* benches take it, because it would drain the holds in a transient run.
.option rshunt=1e11

* supplies and references, each with a source impedance
vdda vdda 0 {vdd}
vcol_src vcol_s 0 1.8
rcol vcol_s vcol 100
vpre_src vpre_s 0 0.4
rpre vpre_s vpre 100
iibias vdda ibias 10u
ribias ibias 0 1g

* trim code pins
vtrim0 trim0 0 {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim2 trim2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim3 trim3 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
vtrim4 trim4 0 {vdd*(floor(trim_code/16)-2*floor(trim_code/32))}
vtrim5 trim5 0 {vdd*(floor(trim_code/32)-2*floor(trim_code/64))}

* phases at vdda level through 1 kOhm, as a level shifter drives them
vh_pre sh_pre 0 {vdd*on_pre}
rh_pre sh_pre h_pre 1k
vh_pre_b sh_pre_b 0 {vdd*(1-on_pre)}
rh_pre_b sh_pre_b h_pre_b 1k
vh_cbpre sh_cbpre 0 {vdd*on_cbpre}
rh_cbpre sh_cbpre h_cbpre 1k
vh_cbpre_b sh_cbpre_b 0 {vdd*(1-on_cbpre)}
rh_cbpre_b sh_cbpre_b h_cbpre_b 1k
vh_reg sh_reg 0 {vdd*on_reg}
rh_reg sh_reg h_reg 1k
vh_reg_b sh_reg_b 0 {vdd*(1-on_reg)}
rh_reg_b sh_reg_b h_reg_b 1k
vh_byp sh_byp 0 {vdd*on_byp}
rh_byp sh_byp h_byp 1k
vh_byp_b sh_byp_b 0 {vdd*(1-on_byp)}
rh_byp_b sh_byp_b h_byp_b 1k
vh_ref sh_ref 0 {vdd*on_ref}
rh_ref sh_ref h_ref 1k
vh_ref_b sh_ref_b 0 {vdd*(1-on_ref)}
rh_ref_b sh_ref_b h_ref_b 1k
vh_park sh_park 0 {vdd*on_park}
rh_park sh_park h_park 1k
vh_park_b sh_park_b 0 {vdd*(1-on_park)}
rh_park_b sh_park_b h_park_b 1k
vh_sense sh_sense 0 {vdd*on_sense}
rh_sense sh_sense h_sense 1k
vh_sense_b sh_sense_b 0 {vdd*(1-on_sense)}
rh_sense_b sh_sense_b h_sense_b 1k
vh_bal sh_bal 0 {vdd*on_bal}
rh_bal sh_bal h_bal 1k
vh_bal_b sh_bal_b 0 {vdd*(1-on_bal)}
rh_bal_b sh_bal_b h_bal_b 1k
vh_prog sh_prog 0 {vdd*on_prog}
rh_prog sh_prog h_prog 1k
vh_prog_b sh_prog_b 0 {vdd*(1-on_prog)}
rh_prog_b sh_prog_b h_prog_b 1k
vh_trim sh_trim 0 {vdd*on_trim}
rh_trim sh_trim h_trim 1k
vh_trim_b sh_trim_b 0 {vdd*(1-on_trim)}
rh_trim_b sh_trim_b h_trim_b 1k
vh_gm_c sh_gm_c 0 {vdd*on_gm_c}
rh_gm_c sh_gm_c h_gm_c 1k
vh_gm_c_b sh_gm_c_b 0 {vdd*(1-on_gm_c)}
rh_gm_c_b sh_gm_c_b h_gm_c_b 1k
vh_gm_m sh_gm_m 0 {vdd*on_gm_m}
rh_gm_m sh_gm_m h_gm_m 1k
vh_gm_m_b sh_gm_m_b 0 {vdd*(1-on_gm_m)}
rh_gm_m_b sh_gm_m_b h_gm_m_b 1k
vh_gm_f sh_gm_f 0 {vdd*on_gm_f}
rh_gm_f sh_gm_f h_gm_f 1k
vh_gm_f_b sh_gm_f_b 0 {vdd*(1-on_gm_f)}
rh_gm_f_b sh_gm_f_b h_gm_f_b 1k

* R_ns range, doubled below code 512 for the whole line
vh_upper sh_upper 0 {vdd*floor(code/512)}
rh_upper sh_upper h_upper 1k
vh_upper_b sh_upper_b 0 {vdd*(1-floor(code/512))}
rh_upper_b sh_upper_b h_upper_b 1k

* DAC code
vh_bits0 sh_bits0 0 {vdd*on_prog*(floor(code/1)-2*floor(code/2))}
rh_bits0 sh_bits0 h_bits0 1k
vh_bits0_b sh_bits0_b 0 {vdd*(1-on_prog*(floor(code/1)-2*floor(code/2)))}
rh_bits0_b sh_bits0_b h_bits0_b 1k
vh_bits1 sh_bits1 0 {vdd*on_prog*(floor(code/2)-2*floor(code/4))}
rh_bits1 sh_bits1 h_bits1 1k
vh_bits1_b sh_bits1_b 0 {vdd*(1-on_prog*(floor(code/2)-2*floor(code/4)))}
rh_bits1_b sh_bits1_b h_bits1_b 1k
vh_bits2 sh_bits2 0 {vdd*on_prog*(floor(code/4)-2*floor(code/8))}
rh_bits2 sh_bits2 h_bits2 1k
vh_bits2_b sh_bits2_b 0 {vdd*(1-on_prog*(floor(code/4)-2*floor(code/8)))}
rh_bits2_b sh_bits2_b h_bits2_b 1k
vh_bits3 sh_bits3 0 {vdd*on_prog*(floor(code/8)-2*floor(code/16))}
rh_bits3 sh_bits3 h_bits3 1k
vh_bits3_b sh_bits3_b 0 {vdd*(1-on_prog*(floor(code/8)-2*floor(code/16)))}
rh_bits3_b sh_bits3_b h_bits3_b 1k
vh_bits4 sh_bits4 0 {vdd*on_prog*(floor(code/16)-2*floor(code/32))}
rh_bits4 sh_bits4 h_bits4 1k
vh_bits4_b sh_bits4_b 0 {vdd*(1-on_prog*(floor(code/16)-2*floor(code/32)))}
rh_bits4_b sh_bits4_b h_bits4_b 1k
vh_bits5 sh_bits5 0 {vdd*on_prog*(floor(code/32)-2*floor(code/64))}
rh_bits5 sh_bits5 h_bits5 1k
vh_bits5_b sh_bits5_b 0 {vdd*(1-on_prog*(floor(code/32)-2*floor(code/64)))}
rh_bits5_b sh_bits5_b h_bits5_b 1k
vh_bits6 sh_bits6 0 {vdd*on_prog*(floor(code/64)-2*floor(code/128))}
rh_bits6 sh_bits6 h_bits6 1k
vh_bits6_b sh_bits6_b 0 {vdd*(1-on_prog*(floor(code/64)-2*floor(code/128)))}
rh_bits6_b sh_bits6_b h_bits6_b 1k
vh_bits7 sh_bits7 0 {vdd*on_prog*(floor(code/128)-2*floor(code/256))}
rh_bits7 sh_bits7 h_bits7 1k
vh_bits7_b sh_bits7_b 0 {vdd*(1-on_prog*(floor(code/128)-2*floor(code/256)))}
rh_bits7_b sh_bits7_b h_bits7_b 1k
vh_bits8 sh_bits8 0 {vdd*on_prog*(floor(code/256)-2*floor(code/512))}
rh_bits8 sh_bits8 h_bits8 1k
vh_bits8_b sh_bits8_b 0 {vdd*(1-on_prog*(floor(code/256)-2*floor(code/512)))}
rh_bits8_b sh_bits8_b h_bits8_b 1k
vh_bits9 sh_bits9 0 {vdd*on_prog*(floor(code/512)-2*floor(code/1024))}
rh_bits9 sh_bits9 h_bits9 1k
vh_bits9_b sh_bits9_b 0 {vdd*(1-on_prog*(floor(code/512)-2*floor(code/1024)))}
rh_bits9_b sh_bits9_b h_bits9_b 1k
