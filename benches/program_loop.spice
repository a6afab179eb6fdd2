Programming loop gain by Tian's method, coarse Gm, scan TFT on
.param icol=183e-6 pixel_mu=30 data_code=1000 vdd=3.3 vddl=1.2
.param code={data_code} trim_code=32
.param on_pre=1 on_cbpre=1 on_reg=1 on_byp=0 on_ref=1 on_park=1 on_sense=0 on_bal=0 on_prog=0 on_trim=0 on_gm_c=0 on_gm_m=0 on_gm_f=0

.include spice/balcor_core.spice
.include benches/panel.spice
.include benches/core_static.spice

* core, panel and the probe that cuts the loop
xcore vdda 0 ibias vcol vpre nc nc a x dl rego rego_ota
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

* Cb: the balance step sets it in the second operating point, then a source holds it
vcbhold cbhold 0 1.5
rcbhold cbhold xcore.xfront.cb 1e15
xpanel nc dl scan 0 pixel_source panel icol={icol} mu={pixel_mu}
vpix pixel_source 0 0
vscan scan 0 0
vcodev codev 0 {data_code}
vlevel vddl_n 0 {vddl}
Vinj x a dc 0 ac 1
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

* balance with the gate held, then hold Cb where the balance left it
alter vh_byp dc = $&vdd1
alter vh_byp_b dc = 0
alter vh_park dc = 0
alter vh_park_b dc = $&vdd1
alter vh_sense dc = $&vdd1
alter vh_sense_b dc = 0
alter vh_cbpre dc = 0
alter vh_cbpre_b dc = $&vdd1
alter vh_bal dc = $&vdd1
alter vh_bal_b dc = 0
* balance at the level that the program step ends at
if v(codev) < 128
  alter vh_gm_c dc = $&vdd1
  alter vh_gm_c_b dc = 0
else
  alter vh_gm_f dc = $&vdd1
  alter vh_gm_f_b dc = 0
end
op
let vdd1 = v(vdda)
let vddl1 = v(vddl_n)
let cb0 = v(xcore.xfront.cb)
alter rcbhold = 1
alter vcbhold dc = $&cb0
alter vh_bal dc = 0
alter vh_bal_b dc = $&vdd1
alter vh_gm_c dc = 0
alter vh_gm_c_b dc = $&vdd1
alter vh_gm_f dc = 0
alter vh_gm_f_b dc = $&vdd1

* then the program step
alter vh_pre dc = 0
alter vh_pre_b dc = $&vdd1
alter vh_byp dc = $&vdd1
alter vh_byp_b dc = 0
alter vh_park dc = 0
alter vh_park_b dc = $&vdd1
alter vh_sense dc = $&vdd1
alter vh_sense_b dc = 0
alter vh_prog dc = $&vdd1
alter vh_prog_b dc = 0
alter vh_trim dc = $&vdd1
alter vh_trim_b dc = 0
* Gm level follows the code, and the DAC sources the code into NC
if v(codev) < 128
  alter vh_gm_c dc = $&vdd1
  alter vh_gm_c_b dc = 0
else
  alter vh_gm_m dc = $&vdd1
  alter vh_gm_m_b dc = 0
end
alter vscan dc = $&vddl1
* DAC bits of the code
let rest = v(codev)
if rest >= 512
  alter vh_bits9 dc = $&vdd1
  alter vh_bits9_b dc = 0
  let rest = rest - 512
end
if rest >= 256
  alter vh_bits8 dc = $&vdd1
  alter vh_bits8_b dc = 0
  let rest = rest - 256
end
if rest >= 128
  alter vh_bits7 dc = $&vdd1
  alter vh_bits7_b dc = 0
  let rest = rest - 128
end
if rest >= 64
  alter vh_bits6 dc = $&vdd1
  alter vh_bits6_b dc = 0
  let rest = rest - 64
end
if rest >= 32
  alter vh_bits5 dc = $&vdd1
  alter vh_bits5_b dc = 0
  let rest = rest - 32
end
if rest >= 16
  alter vh_bits4 dc = $&vdd1
  alter vh_bits4_b dc = 0
  let rest = rest - 16
end
if rest >= 8
  alter vh_bits3 dc = $&vdd1
  alter vh_bits3_b dc = 0
  let rest = rest - 8
end
if rest >= 4
  alter vh_bits2 dc = $&vdd1
  alter vh_bits2_b dc = 0
  let rest = rest - 4
end
if rest >= 2
  alter vh_bits1 dc = $&vdd1
  alter vh_bits1_b dc = 0
  let rest = rest - 2
end
if rest >= 1
  alter vh_bits0 dc = $&vdd1
  alter vh_bits0_b dc = 0
  let rest = rest - 1
end

* the operating point must carry the code's current
op
let ipix_op_na = i(vpix)*1e9
echo "ipix_op_na = $&ipix_op_na"

* voltage run, then current run. The sweep stops at 20 MHz, where |T| is below 1e-3:
* above it a pole-zero pair near 30 MHz turns the phase too fast to unwrap.
ac dec 40 1k 20meg
wrdata tian_vrun.txt v(x) i(vinj)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1k 20meg
wrdata tian_irun.txt v(x) i(vinj)
rusage time
.endc
.end
