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
+ p_scan p_pre p_pre_b p_cbpre p_cbpre_b p_reg p_reg_b p_byp
+ p_byp_b p_ref p_ref_b p_park p_park_b p_sense p_sense_b p_bal
+ p_bal_b p_prog p_prog_b p_trim p_trim_b p_gm_c p_gm_c_b p_gm_m
+ p_gm_m_b p_gm_f p_gm_f_b p_bits0 p_bits0_b p_bits1 p_bits1_b p_bits2
+ p_bits2_b p_bits3 p_bits3_b p_bits4 p_bits4_b p_bits5 p_bits5_b p_bits6
+ p_bits6_b p_bits7 p_bits7_b p_bits8 p_bits8_b p_bits9 p_bits9_b balcor
xpanel_a nc_a dl_a scan_a 0 pixel_a panel icol={icol} mu={pixel_mu}
vpix_a pixel_a 0 0
xb vdda_b vddl_b 0 ibias_b vcol_b vpre_b nc_b dl_b scan_b 0 0 0 0 0 vdda_b
+ p_scan p_pre p_pre_b p_cbpre p_cbpre_b p_reg p_reg_b p_byp
+ p_byp_b p_ref p_ref_b p_park p_park_b p_sense p_sense_b p_bal
+ p_bal_b p_prog p_prog_b p_trim p_trim_b p_gm_c p_gm_c_b p_gm_m
+ p_gm_m_b p_gm_f p_gm_f_b p_bits0 p_bits0_b p_bits1 p_bits1_b p_bits2
+ p_bits2_b p_bits3 p_bits3_b p_bits4 p_bits4_b p_bits5 p_bits5_b p_bits6
+ p_bits6_b p_bits7 p_bits7_b p_bits8 p_bits8_b p_bits9 p_bits9_b balcor
xpanel_b nc_b dl_b scan_b 0 pixel_b panel icol={icol} mu={pixel_mu}
vpix_b pixel_b 0 0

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

* Steps of 10 ns at most and 1 TOhm from every node to ground. With 50 ns steps the solver
* stopped with a time step too small where the level shifters of macro a flip together on
* the vddl ramp.
.option rshunt=1e12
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
