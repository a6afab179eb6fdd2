A1 loop gain by Tian's method in the balance step, coarse Gm, R_ns doubled (the lower margin)
.param icol=183e-6 pixel_mu=30 vdd=3.3 vddl=1.2
.param code=0 trim_code=32
.param on_pre=1 on_cbpre=1 on_reg=1 on_byp=0 on_ref=1 on_park=1 on_sense=0 on_bal=0 on_prog=0 on_trim=0 on_gm_c=0 on_gm_m=0 on_gm_f=0

.include spice/balcor_core.spice
.include benches/panel.spice
.include benches/core_static.spice

* core, panel and the probe that cuts the loop
xcore vdda 0 ibias vcol vpre nc x ns ns dl rego rego_ota
+ trim0 trim1 trim2 trim3 trim4 trim5 h_pre h_pre_b h_cbpre h_cbpre_b
+ h_reg h_reg_b h_byp h_byp_b h_ref h_ref_b h_park h_park_b h_sense h_sense_b
+ h_bal h_bal_b h_prog h_prog_b h_trim h_trim_b h_gm_c h_gm_c_b h_gm_m h_gm_m_b
+ h_gm_f h_gm_f_b h_upper h_upper_b h_bits0 h_bits0_b h_bits1 h_bits1_b h_bits2 h_bits2_b
+ h_bits3 h_bits3_b h_bits4 h_bits4_b h_bits5 h_bits5_b h_bits6 h_bits6_b h_bits7 h_bits7_b
+ h_bits8 h_bits8_b h_bits9 h_bits9_b
+ balcor_core

* Mb1's gate and the sink cascode's gate are sampled in reset: the first operating
* point sets them through the closed hold switches, then sources hold them
vmbhold mbhold 0 1
rmbhold mbhold xcore.xfront.mbg 1e15
vkchold kchold 0 1
rkchold kchold xcore.xfront.kcg 1e15

* Mreg's gate: Reg sets it in the first operating point, then a source holds it
rlink rego_ota rego 1
vhold ghold 0 2
rhold ghold rego 1e15
xpanel nc dl scan 0 pixel_source panel icol={icol} mu={pixel_mu}
vpix pixel_source 0 0
vscan scan 0 0
vlevel vddl_n 0 {vddl}
Vinj x nc dc 0 ac 1
Iinj 0 x dc 0 ac 0

.control
set num_threads=1
set wr_vecnames
op
let vdd1 = v(vdda)
let vddl1 = v(vddl_n)

* hold the gate where Reg left it, then change step
let g0 = v(rego)
alter rlink = 1e15
alter rhold = 1
alter vhold dc = $&g0
let mb0 = v(xcore.xfront.mbg)
let kc0 = v(xcore.xfront.kcg)
alter rmbhold = 1
alter vmbhold dc = $&mb0
alter rkchold = 1
alter vkchold dc = $&kc0
alter vh_cbpre dc = 0
alter vh_cbpre_b dc = $&vdd1
alter vh_byp dc = $&vdd1
alter vh_byp_b dc = 0
alter vh_park dc = 0
alter vh_park_b dc = $&vdd1
alter vh_sense dc = $&vdd1
alter vh_sense_b dc = 0
alter vh_bal dc = $&vdd1
alter vh_bal_b dc = 0
alter vh_gm_m dc = $&vdd1
alter vh_gm_m_b dc = 0

* voltage run, then current run
ac dec 40 1k 200meg
wrdata tian_vrun.txt v(x) i(vinj)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1k 200meg
wrdata tian_irun.txt v(x) i(vinj)
rusage time
.endc
.end
