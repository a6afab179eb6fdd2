Balcor column bench: three lines with the sequencer in the loop
.param icol=183e-6 pixel_mu=30
.param vdd=3.3 vddl=1.2

.include spice/balcor_core.spice
.include spice/balcor.spice
.include benches/panel.spice
.include benches/sequencer_cosim.spice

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

* reset and the line inputs of the sequencer, which makes its own clock
vrst rst_n_s 0 pwl(0 0 200n 0 201n {vddl})
rrst rst_n_s rst_n 100

* lines back to back at the minimum period: 1000 short, 10 long, 0 short. The first
* line waits 10 us, because the bias takes about 6 us to settle from power-up, and
* being the first after reset it regulates 3 us longer.
vline line_s 0 pwl(0 0 9975n 0 9976n {vddl} 10025n {vddl} 10026n 0 21575n 0 21576n {vddl} 21625n {vddl} 21626n 0 42175n 0 42176n {vddl} 42225n {vddl} 42226n 0)
rline line_s line 100
vaddr_long addr_long_s 0 pwl(0 {vddl*0} 21500n {vddl*0} 21501n {vddl*1} 42100n {vddl*1} 42101n {vddl*0})
raddr_long addr_long_s addr_long 100
vdata0 data0_s 0 pwl(0 {vddl*0} 21500n {vddl*0} 21501n {vddl*0} 42100n {vddl*0} 42101n {vddl*0})
rdata0 data0_s data0 100
vdata1 data1_s 0 pwl(0 {vddl*0} 21500n {vddl*0} 21501n {vddl*1} 42100n {vddl*1} 42101n {vddl*0})
rdata1 data1_s data1 100
vdata2 data2_s 0 pwl(0 {vddl*0} 21500n {vddl*0} 21501n {vddl*0} 42100n {vddl*0} 42101n {vddl*0})
rdata2 data2_s data2 100
vdata3 data3_s 0 pwl(0 {vddl*1} 21500n {vddl*1} 21501n {vddl*1} 42100n {vddl*1} 42101n {vddl*0})
rdata3 data3_s data3 100
vdata4 data4_s 0 pwl(0 {vddl*0} 21500n {vddl*0} 21501n {vddl*0} 42100n {vddl*0} 42101n {vddl*0})
rdata4 data4_s data4 100
vdata5 data5_s 0 pwl(0 {vddl*1} 21500n {vddl*1} 21501n {vddl*0} 42100n {vddl*0} 42101n {vddl*0})
rdata5 data5_s data5 100
vdata6 data6_s 0 pwl(0 {vddl*1} 21500n {vddl*1} 21501n {vddl*0} 42100n {vddl*0} 42101n {vddl*0})
rdata6 data6_s data6 100
vdata7 data7_s 0 pwl(0 {vddl*1} 21500n {vddl*1} 21501n {vddl*0} 42100n {vddl*0} 42101n {vddl*0})
rdata7 data7_s data7 100
vdata8 data8_s 0 pwl(0 {vddl*1} 21500n {vddl*1} 21501n {vddl*0} 42100n {vddl*0} 42101n {vddl*0})
rdata8 data8_s data8 100
vdata9 data9_s 0 pwl(0 {vddl*1} 21500n {vddl*1} 21501n {vddl*0} 42100n {vddl*0} 42101n {vddl*0})
rdata9 data9_s data9 100

* 0.1 pS on every node lets the operating point converge at ss_cold. 1 pS drained the held
* capacitors by 2.6 nA of pixel current over a 16 us line, and 0.1 pS leaves a tenth of that.
.option rshunt=1e13
.tran 10n 51.2u
.save i(vpix) v(xbalcor.xcore.xfront.cb)

.control
set num_threads=1
run

* pixel current 5 ns before Gm lets go, and Cb at the end of regulate, on every line
meas tran i1 find i(vpix) at=21395n
meas tran i2 find i(vpix) at=41995n
meas tran i3 find i(vpix) at=50595n
meas tran cb1 find v(xbalcor.xcore.xfront.cb) at=15125n
meas tran cb2 find v(xbalcor.xcore.xfront.cb) at=23725n
meas tran cb3 find v(xbalcor.xcore.xfront.cb) at=44325n

* a line fails when its error exceeds both 2 % and 2 nA
let code = vector(3)
let code[0] = 1000
let code[1] = 10
let code[2] = 0
let ipix = vector(3)
let ipix[0] = i1*1e9
let ipix[1] = i2*1e9
let ipix[2] = i3*1e9
let err = ipix - code
let l1 = ipix[0]
let l2 = ipix[1]
let l3 = ipix[2]
echo "lines, nA: $&l1 $&l2 $&l3"
let failures = 0
let k = 0
while k < 3
  if abs(err[k]) > 2 & abs(err[k]) > 0.02*code[k]
    let failures = failures + 1
  end
  let k = k + 1
end
echo "failures = $&failures"

* the sink must start every line from the same place
let cb = vector(3)
let cb[0] = cb1
let cb[1] = cb2
let cb[2] = cb3
let cb_spread_mv = 1000*(vecmax(cb) - vecmin(cb))
echo "cb_spread_mv = $&cb_spread_mv"
rusage time
.endc
.end
