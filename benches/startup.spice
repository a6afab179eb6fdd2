Balcor start-up bench: both supply orders, reset and the first line
.param icol=183e-6 pixel_mu=30
.param vdd=3.3 vddl=1.2

.include spice/balcor_core.spice
.include spice/balcor.spice
.include benches/panel.spice
.include benches/sequencer_cosim.spice

* supplies: macro a ramps vdda before vddl, macro b vddl before vdda
.param tramp=10u
vdda_a vdda_a 0 pwl(0 0 {tramp} {vdd})
vddl_a vddl_a 0 pwl(0 0 {tramp} 0 {2*tramp} {vddl})
vdda_b vdda_b 0 pwl(0 0 {tramp} 0 {2*tramp} {vdd})
vddl_b vddl_b 0 pwl(0 0 {tramp} {vddl})

* references and bias current come up with each macro's vdda, through their source impedances
vcol_a vcol_sa 0 pwl(0 0 {tramp} 1.8)
rcol_a vcol_sa vcol_a 100
vpre_a vpre_sa 0 pwl(0 0 {tramp} 0.4)
rpre_a vpre_sa vpre_a 100
iibias_a vdda_a ibias_a pwl(0 0 {tramp} 10u)
ribias_a ibias_a 0 1g
vcol_b vcol_sb 0 pwl(0 0 {tramp} 0 {2*tramp} 1.8)
rcol_b vcol_sb vcol_b 100
vpre_b vpre_sb 0 pwl(0 0 {tramp} 0 {2*tramp} 0.4)
rpre_b vpre_sb vpre_b 100
iibias_b vdda_b ibias_b pwl(0 0 {tramp} 0 {2*tramp} 10u)
ribias_b ibias_b 0 1g

* macros, each with its own panel, trim code 32 tied to its own vdda
xa vdda_a vddl_a 0 ibias_a vcol_a vpre_a nc_a dl_a scan_a 0 0 0 0 0 vdda_a
+ pa_scan pa_pre pa_pre_b pa_cbpre pa_cbpre_b pa_reg pa_reg_b pa_byp
+ pa_byp_b pa_ref pa_ref_b pa_park pa_park_b pa_sense pa_sense_b pa_bal
+ pa_bal_b pa_prog pa_prog_b pa_trim pa_trim_b pa_gm_c pa_gm_c_b pa_gm_m
+ pa_gm_m_b pa_gm_f pa_gm_f_b pa_upper pa_upper_b pa_bits0 pa_bits0_b pa_bits1
+ pa_bits1_b pa_bits2 pa_bits2_b pa_bits3 pa_bits3_b pa_bits4 pa_bits4_b pa_bits5
+ pa_bits5_b pa_bits6 pa_bits6_b pa_bits7 pa_bits7_b pa_bits8 pa_bits8_b pa_bits9
+ pa_bits9_b balcor
xpanel_a nc_a dl_a scan_a 0 pixel_a panel icol={icol} mu={pixel_mu}
vpix_a pixel_a 0 0
xb vdda_b vddl_b 0 ibias_b vcol_b vpre_b nc_b dl_b scan_b 0 0 0 0 0 vdda_b
+ pb_scan pb_pre pb_pre_b pb_cbpre pb_cbpre_b pb_reg pb_reg_b pb_byp
+ pb_byp_b pb_ref pb_ref_b pb_park pb_park_b pb_sense pb_sense_b pb_bal
+ pb_bal_b pb_prog pb_prog_b pb_trim pb_trim_b pb_gm_c pb_gm_c_b pb_gm_m
+ pb_gm_m_b pb_gm_f pb_gm_f_b pb_upper pb_upper_b pb_bits0 pb_bits0_b pb_bits1
+ pb_bits1_b pb_bits2 pb_bits2_b pb_bits3 pb_bits3_b pb_bits4 pb_bits4_b pb_bits5
+ pb_bits5_b pb_bits6 pb_bits6_b pb_bits7 pb_bits7_b pb_bits8 pb_bits8_b pb_bits9
+ pb_bits9_b balcor
xpanel_b nc_b dl_b scan_b 0 pixel_b panel icol={icol} mu={pixel_mu}
vpix_b pixel_b 0 0

* Each macro sees the phases at its own vddl, as the sequencer's flops would drive
* them from that supply, so no buffer input stands above its supply on the ramp.
* A phase ideal at 1.2 V into a half-up buffer stopped the solver there.
.subckt phases_at_supply vddl_x
+ p_scan p_scan_b p_pre_b p_pre p_cbpre_b p_cbpre p_reg_b p_reg
+ p_byp p_byp_b p_ref_b p_ref p_park_b p_park p_sense p_sense_b
+ p_bal p_bal_b p_prog p_prog_b p_trim p_trim_b p_gm_c p_gm_c_b
+ p_gm_m p_gm_m_b p_gm_f p_gm_f_b p_upper p_upper_b
+ p_bits9 p_bits9_b p_bits8 p_bits8_b
+ p_bits7 p_bits7_b p_bits6 p_bits6_b p_bits5 p_bits5_b p_bits4 p_bits4_b
+ p_bits3 p_bits3_b p_bits2 p_bits2_b p_bits1 p_bits1_b p_bits0 p_bits0_b
+ q_scan q_scan_b q_pre_b q_pre q_cbpre_b q_cbpre q_reg_b q_reg
+ q_byp q_byp_b q_ref_b q_ref q_park_b q_park q_sense q_sense_b
+ q_bal q_bal_b q_prog q_prog_b q_trim q_trim_b q_gm_c q_gm_c_b
+ q_gm_m q_gm_m_b q_gm_f q_gm_f_b q_upper q_upper_b
+ q_bits9 q_bits9_b q_bits8 q_bits8_b
+ q_bits7 q_bits7_b q_bits6 q_bits6_b q_bits5 q_bits5_b q_bits4 q_bits4_b
+ q_bits3 q_bits3_b q_bits2 q_bits2_b q_bits1 q_bits1_b q_bits0 q_bits0_b
b_scan m_scan 0 v = v(p_scan)*v(vddl_x)/{vddl}
r_scan m_scan q_scan 100
c_scan q_scan 0 10f
b_scan_b m_scan_b 0 v = v(p_scan_b)*v(vddl_x)/{vddl}
r_scan_b m_scan_b q_scan_b 100
c_scan_b q_scan_b 0 10f
b_pre_b m_pre_b 0 v = v(p_pre_b)*v(vddl_x)/{vddl}
r_pre_b m_pre_b q_pre_b 100
c_pre_b q_pre_b 0 10f
b_pre m_pre 0 v = v(p_pre)*v(vddl_x)/{vddl}
r_pre m_pre q_pre 100
c_pre q_pre 0 10f
b_cbpre_b m_cbpre_b 0 v = v(p_cbpre_b)*v(vddl_x)/{vddl}
r_cbpre_b m_cbpre_b q_cbpre_b 100
c_cbpre_b q_cbpre_b 0 10f
b_cbpre m_cbpre 0 v = v(p_cbpre)*v(vddl_x)/{vddl}
r_cbpre m_cbpre q_cbpre 100
c_cbpre q_cbpre 0 10f
b_reg_b m_reg_b 0 v = v(p_reg_b)*v(vddl_x)/{vddl}
r_reg_b m_reg_b q_reg_b 100
c_reg_b q_reg_b 0 10f
b_reg m_reg 0 v = v(p_reg)*v(vddl_x)/{vddl}
r_reg m_reg q_reg 100
c_reg q_reg 0 10f
b_byp m_byp 0 v = v(p_byp)*v(vddl_x)/{vddl}
r_byp m_byp q_byp 100
c_byp q_byp 0 10f
b_byp_b m_byp_b 0 v = v(p_byp_b)*v(vddl_x)/{vddl}
r_byp_b m_byp_b q_byp_b 100
c_byp_b q_byp_b 0 10f
b_ref_b m_ref_b 0 v = v(p_ref_b)*v(vddl_x)/{vddl}
r_ref_b m_ref_b q_ref_b 100
c_ref_b q_ref_b 0 10f
b_ref m_ref 0 v = v(p_ref)*v(vddl_x)/{vddl}
r_ref m_ref q_ref 100
c_ref q_ref 0 10f
b_park_b m_park_b 0 v = v(p_park_b)*v(vddl_x)/{vddl}
r_park_b m_park_b q_park_b 100
c_park_b q_park_b 0 10f
b_park m_park 0 v = v(p_park)*v(vddl_x)/{vddl}
r_park m_park q_park 100
c_park q_park 0 10f
b_sense m_sense 0 v = v(p_sense)*v(vddl_x)/{vddl}
r_sense m_sense q_sense 100
c_sense q_sense 0 10f
b_sense_b m_sense_b 0 v = v(p_sense_b)*v(vddl_x)/{vddl}
r_sense_b m_sense_b q_sense_b 100
c_sense_b q_sense_b 0 10f
b_bal m_bal 0 v = v(p_bal)*v(vddl_x)/{vddl}
r_bal m_bal q_bal 100
c_bal q_bal 0 10f
b_bal_b m_bal_b 0 v = v(p_bal_b)*v(vddl_x)/{vddl}
r_bal_b m_bal_b q_bal_b 100
c_bal_b q_bal_b 0 10f
b_prog m_prog 0 v = v(p_prog)*v(vddl_x)/{vddl}
r_prog m_prog q_prog 100
c_prog q_prog 0 10f
b_prog_b m_prog_b 0 v = v(p_prog_b)*v(vddl_x)/{vddl}
r_prog_b m_prog_b q_prog_b 100
c_prog_b q_prog_b 0 10f
b_trim m_trim 0 v = v(p_trim)*v(vddl_x)/{vddl}
r_trim m_trim q_trim 100
c_trim q_trim 0 10f
b_trim_b m_trim_b 0 v = v(p_trim_b)*v(vddl_x)/{vddl}
r_trim_b m_trim_b q_trim_b 100
c_trim_b q_trim_b 0 10f
b_gm_c m_gm_c 0 v = v(p_gm_c)*v(vddl_x)/{vddl}
r_gm_c m_gm_c q_gm_c 100
c_gm_c q_gm_c 0 10f
b_gm_c_b m_gm_c_b 0 v = v(p_gm_c_b)*v(vddl_x)/{vddl}
r_gm_c_b m_gm_c_b q_gm_c_b 100
c_gm_c_b q_gm_c_b 0 10f
b_gm_m m_gm_m 0 v = v(p_gm_m)*v(vddl_x)/{vddl}
r_gm_m m_gm_m q_gm_m 100
c_gm_m q_gm_m 0 10f
b_gm_m_b m_gm_m_b 0 v = v(p_gm_m_b)*v(vddl_x)/{vddl}
r_gm_m_b m_gm_m_b q_gm_m_b 100
c_gm_m_b q_gm_m_b 0 10f
b_gm_f m_gm_f 0 v = v(p_gm_f)*v(vddl_x)/{vddl}
r_gm_f m_gm_f q_gm_f 100
c_gm_f q_gm_f 0 10f
b_gm_f_b m_gm_f_b 0 v = v(p_gm_f_b)*v(vddl_x)/{vddl}
r_gm_f_b m_gm_f_b q_gm_f_b 100
c_gm_f_b q_gm_f_b 0 10f
b_upper m_upper 0 v = v(p_upper)*v(vddl_x)/{vddl}
r_upper m_upper q_upper 100
c_upper q_upper 0 10f
b_upper_b m_upper_b 0 v = v(p_upper_b)*v(vddl_x)/{vddl}
r_upper_b m_upper_b q_upper_b 100
c_upper_b q_upper_b 0 10f
b_bits9 m_bits9 0 v = v(p_bits9)*v(vddl_x)/{vddl}
r_bits9 m_bits9 q_bits9 100
c_bits9 q_bits9 0 10f
b_bits9_b m_bits9_b 0 v = v(p_bits9_b)*v(vddl_x)/{vddl}
r_bits9_b m_bits9_b q_bits9_b 100
c_bits9_b q_bits9_b 0 10f
b_bits8 m_bits8 0 v = v(p_bits8)*v(vddl_x)/{vddl}
r_bits8 m_bits8 q_bits8 100
c_bits8 q_bits8 0 10f
b_bits8_b m_bits8_b 0 v = v(p_bits8_b)*v(vddl_x)/{vddl}
r_bits8_b m_bits8_b q_bits8_b 100
c_bits8_b q_bits8_b 0 10f
b_bits7 m_bits7 0 v = v(p_bits7)*v(vddl_x)/{vddl}
r_bits7 m_bits7 q_bits7 100
c_bits7 q_bits7 0 10f
b_bits7_b m_bits7_b 0 v = v(p_bits7_b)*v(vddl_x)/{vddl}
r_bits7_b m_bits7_b q_bits7_b 100
c_bits7_b q_bits7_b 0 10f
b_bits6 m_bits6 0 v = v(p_bits6)*v(vddl_x)/{vddl}
r_bits6 m_bits6 q_bits6 100
c_bits6 q_bits6 0 10f
b_bits6_b m_bits6_b 0 v = v(p_bits6_b)*v(vddl_x)/{vddl}
r_bits6_b m_bits6_b q_bits6_b 100
c_bits6_b q_bits6_b 0 10f
b_bits5 m_bits5 0 v = v(p_bits5)*v(vddl_x)/{vddl}
r_bits5 m_bits5 q_bits5 100
c_bits5 q_bits5 0 10f
b_bits5_b m_bits5_b 0 v = v(p_bits5_b)*v(vddl_x)/{vddl}
r_bits5_b m_bits5_b q_bits5_b 100
c_bits5_b q_bits5_b 0 10f
b_bits4 m_bits4 0 v = v(p_bits4)*v(vddl_x)/{vddl}
r_bits4 m_bits4 q_bits4 100
c_bits4 q_bits4 0 10f
b_bits4_b m_bits4_b 0 v = v(p_bits4_b)*v(vddl_x)/{vddl}
r_bits4_b m_bits4_b q_bits4_b 100
c_bits4_b q_bits4_b 0 10f
b_bits3 m_bits3 0 v = v(p_bits3)*v(vddl_x)/{vddl}
r_bits3 m_bits3 q_bits3 100
c_bits3 q_bits3 0 10f
b_bits3_b m_bits3_b 0 v = v(p_bits3_b)*v(vddl_x)/{vddl}
r_bits3_b m_bits3_b q_bits3_b 100
c_bits3_b q_bits3_b 0 10f
b_bits2 m_bits2 0 v = v(p_bits2)*v(vddl_x)/{vddl}
r_bits2 m_bits2 q_bits2 100
c_bits2 q_bits2 0 10f
b_bits2_b m_bits2_b 0 v = v(p_bits2_b)*v(vddl_x)/{vddl}
r_bits2_b m_bits2_b q_bits2_b 100
c_bits2_b q_bits2_b 0 10f
b_bits1 m_bits1 0 v = v(p_bits1)*v(vddl_x)/{vddl}
r_bits1 m_bits1 q_bits1 100
c_bits1 q_bits1 0 10f
b_bits1_b m_bits1_b 0 v = v(p_bits1_b)*v(vddl_x)/{vddl}
r_bits1_b m_bits1_b q_bits1_b 100
c_bits1_b q_bits1_b 0 10f
b_bits0 m_bits0 0 v = v(p_bits0)*v(vddl_x)/{vddl}
r_bits0 m_bits0 q_bits0 100
c_bits0 q_bits0 0 10f
b_bits0_b m_bits0_b 0 v = v(p_bits0_b)*v(vddl_x)/{vddl}
r_bits0_b m_bits0_b q_bits0_b 100
c_bits0_b q_bits0_b 0 10f
.ends phases_at_supply

xphases_a vddl_a
+ p_scan p_scan_b p_pre_b p_pre p_cbpre_b p_cbpre p_reg_b p_reg
+ p_byp p_byp_b p_ref_b p_ref p_park_b p_park p_sense p_sense_b
+ p_bal p_bal_b p_prog p_prog_b p_trim p_trim_b p_gm_c p_gm_c_b
+ p_gm_m p_gm_m_b p_gm_f p_gm_f_b p_upper p_upper_b
+ p_bits9 p_bits9_b p_bits8 p_bits8_b
+ p_bits7 p_bits7_b p_bits6 p_bits6_b p_bits5 p_bits5_b p_bits4 p_bits4_b
+ p_bits3 p_bits3_b p_bits2 p_bits2_b p_bits1 p_bits1_b p_bits0 p_bits0_b
+ pa_scan pa_scan_b pa_pre_b pa_pre pa_cbpre_b pa_cbpre pa_reg_b pa_reg
+ pa_byp pa_byp_b pa_ref_b pa_ref pa_park_b pa_park pa_sense pa_sense_b
+ pa_bal pa_bal_b pa_prog pa_prog_b pa_trim pa_trim_b pa_gm_c pa_gm_c_b
+ pa_gm_m pa_gm_m_b pa_gm_f pa_gm_f_b pa_upper pa_upper_b
+ pa_bits9 pa_bits9_b pa_bits8 pa_bits8_b
+ pa_bits7 pa_bits7_b pa_bits6 pa_bits6_b pa_bits5 pa_bits5_b pa_bits4 pa_bits4_b
+ pa_bits3 pa_bits3_b pa_bits2 pa_bits2_b pa_bits1 pa_bits1_b pa_bits0 pa_bits0_b
+ phases_at_supply
xphases_b vddl_b
+ p_scan p_scan_b p_pre_b p_pre p_cbpre_b p_cbpre p_reg_b p_reg
+ p_byp p_byp_b p_ref_b p_ref p_park_b p_park p_sense p_sense_b
+ p_bal p_bal_b p_prog p_prog_b p_trim p_trim_b p_gm_c p_gm_c_b
+ p_gm_m p_gm_m_b p_gm_f p_gm_f_b p_upper p_upper_b
+ p_bits9 p_bits9_b p_bits8 p_bits8_b
+ p_bits7 p_bits7_b p_bits6 p_bits6_b p_bits5 p_bits5_b p_bits4 p_bits4_b
+ p_bits3 p_bits3_b p_bits2 p_bits2_b p_bits1 p_bits1_b p_bits0 p_bits0_b
+ pb_scan pb_scan_b pb_pre_b pb_pre pb_cbpre_b pb_cbpre pb_reg_b pb_reg
+ pb_byp pb_byp_b pb_ref_b pb_ref pb_park_b pb_park pb_sense pb_sense_b
+ pb_bal pb_bal_b pb_prog pb_prog_b pb_trim pb_trim_b pb_gm_c pb_gm_c_b
+ pb_gm_m pb_gm_m_b pb_gm_f pb_gm_f_b pb_upper pb_upper_b
+ pb_bits9 pb_bits9_b pb_bits8 pb_bits8_b
+ pb_bits7 pb_bits7_b pb_bits6 pb_bits6_b pb_bits5 pb_bits5_b pb_bits4 pb_bits4_b
+ pb_bits3 pb_bits3_b pb_bits2 pb_bits2_b pb_bits1 pb_bits1_b pb_bits0 pb_bits0_b
+ phases_at_supply

* sequencer inputs: one short line at code 1000, seen at the clock edge at 26 us
* The line waits 6 us after both supplies are up, as the bias needs about that to settle.
vrst rst_n_s 0 pwl(0 0 25.01u 0 25.011u {vddl})
rrst rst_n_s rst_n 100
vline line_s 0 pwl(0 0 25.975u 0 25.976u {vddl} 26.025u {vddl} 26.026u 0)
rline line_s line 100
vaddr_long addr_long 0 0
vdata9 data9 0 {vddl}
vdata8 data8 0 {vddl}
vdata7 data7 0 {vddl}
vdata6 data6 0 {vddl}
vdata5 data5 0 {vddl}
vdata4 data4 0 0
vdata3 data3 0 {vddl}
vdata2 data2 0 0
vdata1 data1 0 0
vdata0 data0 0 0

* Steps of 10 ns at most, 1 TOhm from every node to ground and reltol=1e-5. With 50 ns
* steps, or at reltol=1e-4, the solver stopped with a time step too small at one corner or
* another where the level shifters of a macro flip together on its vddl ramp.
.option rshunt=1e12 reltol=1e-5
.tran 10n 37.42u
.save i(vpix_a) i(vpix_b) v(vdda_a) v(vdda_b) v(nc_a) v(nc_b) v(xpanel_a.scan_gate) v(xpanel_b.scan_gate)
.save v(xa.xcore.xfront.g) v(xb.xcore.xfront.g) v(xa.xcore.xfront.cb) v(xb.xcore.xfront.cb)

.control
set num_threads=1
run

* Both supplies are up at 20 us, reset ends at 25.01 us and the line starts at the 26 us edge.
* Being the first after reset, it ends its regulate at cycle 102 and lets Gm go at cycle 228.
* A first line fails when its error exceeds both 2 % and 2 nA. A wrong path is Mreg's gate
* driven 0.3 V past the drive that the first regulate leaves, the column line 0.3 V above vcol,
* Cb within 0.3 V of vdda before the line or of vss once both supplies are up, or the panel's
* scan gate above 0 V (its low level is -2 V) before the line. cb_rail_v is Cb's closest
* approach to either rail.
let failures = 0

* macro a
let drive_a = v(vdda_a) - v(xa.xcore.xfront.g)
meas tran drive_max_a max drive_a from=0 to=25.95u
meas tran drive_reg_a find drive_a at=31.125u
meas tran nc_max_a max v(nc_a) from=0 to=25.95u
meas tran cb_max_a max v(xa.xcore.xfront.cb) from=0 to=25.95u
meas tran cb_min_a min v(xa.xcore.xfront.cb) from=20.5u to=25.95u
meas tran scan_gate_max_a max v(xpanel_a.scan_gate) from=0 to=25.95u
meas tran vdda_end_a find v(vdda_a) at=25.95u
meas tran ipix_a find i(vpix_a) at=37.395u
let first_line_na_a = ipix_a*1e9
let gate_drop_mv_a = 1000*(drive_max_a - drive_reg_a)
let cb_rail_v_a = vdda_end_a - cb_max_a
if cb_min_a < cb_rail_v_a
  let cb_rail_v_a = cb_min_a
end
let error_a = abs(first_line_na_a - 1000)
if error_a > 2 & error_a > 20
  let failures = failures + 1
end
if gate_drop_mv_a > 300
  let failures = failures + 1
end
if nc_max_a > 2.1
  let failures = failures + 1
end
if cb_rail_v_a < 0.3
  let failures = failures + 1
end
if scan_gate_max_a > 0
  let failures = failures + 1
end
echo "first_line_na_a = $&first_line_na_a"
echo "gate_drop_mv_a = $&gate_drop_mv_a"
echo "nc_max_v_a = $&nc_max_a"
echo "cb_rail_v_a = $&cb_rail_v_a"
echo "scan_gate_max_v_a = $&scan_gate_max_a"

* macro b
let drive_b = v(vdda_b) - v(xb.xcore.xfront.g)
meas tran drive_max_b max drive_b from=0 to=25.95u
meas tran drive_reg_b find drive_b at=31.125u
meas tran nc_max_b max v(nc_b) from=0 to=25.95u
meas tran cb_max_b max v(xb.xcore.xfront.cb) from=0 to=25.95u
meas tran cb_min_b min v(xb.xcore.xfront.cb) from=20.5u to=25.95u
meas tran scan_gate_max_b max v(xpanel_b.scan_gate) from=0 to=25.95u
meas tran vdda_end_b find v(vdda_b) at=25.95u
meas tran ipix_b find i(vpix_b) at=37.395u
let first_line_na_b = ipix_b*1e9
let gate_drop_mv_b = 1000*(drive_max_b - drive_reg_b)
let cb_rail_v_b = vdda_end_b - cb_max_b
if cb_min_b < cb_rail_v_b
  let cb_rail_v_b = cb_min_b
end
let error_b = abs(first_line_na_b - 1000)
if error_b > 2 & error_b > 20
  let failures = failures + 1
end
if gate_drop_mv_b > 300
  let failures = failures + 1
end
if nc_max_b > 2.1
  let failures = failures + 1
end
if cb_rail_v_b < 0.3
  let failures = failures + 1
end
if scan_gate_max_b > 0
  let failures = failures + 1
end
echo "first_line_na_b = $&first_line_na_b"
echo "gate_drop_mv_b = $&gate_drop_mv_b"
echo "nc_max_v_b = $&nc_max_b"
echo "cb_rail_v_b = $&cb_rail_v_b"
echo "scan_gate_max_v_b = $&scan_gate_max_b"

echo "failures = $&failures"
rusage time
.endc
.end
