Balcor column bench: eight lines with the sequencer in the loop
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
+ p_gm_m_b p_gm_f p_gm_f_b p_upper p_upper_b p_bits0 p_bits0_b p_bits1
+ p_bits1_b p_bits2 p_bits2_b p_bits3 p_bits3_b p_bits4 p_bits4_b p_bits5
+ p_bits5_b p_bits6 p_bits6_b p_bits7 p_bits7_b p_bits8 p_bits8_b p_bits9
+ p_bits9_b balcor
xpanel nc dl scan 0 pixel_source panel icol={icol} mu={pixel_mu}
vpix pixel_source 0 0

* reset and the line inputs of the sequencer, which makes its own clock
vrst rst_n_s 0 pwl(0 0 200n 0 201n {vddl})
rrst rst_n_s rst_n 100

* Lines back to back at the minimum period: 1000 short, 10 long, 0 short, then the short
* lines at mid codes, 30, 100, 127, 128 and 300. The first line waits 10 us, because the
* bias takes about 6 us to settle from power-up, and being the first after reset it
* regulates 3 us longer. Each code is set 75 ns before its line pulse.
.param c1=1000 c2=10 c3=0 c4=30 c5=100 c6=127 c7=128 c8=300
.param t2=21500n t3=42100n t4=50700n t5=59300n t6=67900n t7=76500n t8=85100n
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}
vline line_s 0 pwl(0 0 9975n 0 9976n {vddl} 10025n {vddl} 10026n 0
+ 21575n 0 21576n {vddl} 21625n {vddl} 21626n 0 42175n 0 42176n {vddl} 42225n {vddl} 42226n 0
+ 50775n 0 50776n {vddl} 50825n {vddl} 50826n 0 59375n 0 59376n {vddl} 59425n {vddl} 59426n 0
+ 67975n 0 67976n {vddl} 68025n {vddl} 68026n 0 76575n 0 76576n {vddl} 76625n {vddl} 76626n 0
+ 85175n 0 85176n {vddl} 85225n {vddl} 85226n 0)
rline line_s line 100
vcode1 code1 0 {c1}
vcode2 code2 0 {c2}
vcode3 code3 0 {c3}
vcode4 code4 0 {c4}
vcode5 code5 0 {c5}
vcode6 code6 0 {c6}
vcode7 code7 0 {c7}
vcode8 code8 0 {c8}
vaddr_long addr_long_s 0 pwl(0 0 {t2} 0 {t2+1n} {vddl} {t3} {vddl} {t3+1n} 0)
raddr_long addr_long_s addr_long 100
vdata0 data0_s 0 pwl(0 {vddl*bit(c1, 0)} {t2} {vddl*bit(c1, 0)} {t2+1n} {vddl*bit(c2, 0)}
+ {t3} {vddl*bit(c2, 0)} {t3+1n} {vddl*bit(c3, 0)}
+ {t4} {vddl*bit(c3, 0)} {t4+1n} {vddl*bit(c4, 0)}
+ {t5} {vddl*bit(c4, 0)} {t5+1n} {vddl*bit(c5, 0)}
+ {t6} {vddl*bit(c5, 0)} {t6+1n} {vddl*bit(c6, 0)}
+ {t7} {vddl*bit(c6, 0)} {t7+1n} {vddl*bit(c7, 0)}
+ {t8} {vddl*bit(c7, 0)} {t8+1n} {vddl*bit(c8, 0)})
rdata0 data0_s data0 100
vdata1 data1_s 0 pwl(0 {vddl*bit(c1, 1)} {t2} {vddl*bit(c1, 1)} {t2+1n} {vddl*bit(c2, 1)}
+ {t3} {vddl*bit(c2, 1)} {t3+1n} {vddl*bit(c3, 1)}
+ {t4} {vddl*bit(c3, 1)} {t4+1n} {vddl*bit(c4, 1)}
+ {t5} {vddl*bit(c4, 1)} {t5+1n} {vddl*bit(c5, 1)}
+ {t6} {vddl*bit(c5, 1)} {t6+1n} {vddl*bit(c6, 1)}
+ {t7} {vddl*bit(c6, 1)} {t7+1n} {vddl*bit(c7, 1)}
+ {t8} {vddl*bit(c7, 1)} {t8+1n} {vddl*bit(c8, 1)})
rdata1 data1_s data1 100
vdata2 data2_s 0 pwl(0 {vddl*bit(c1, 2)} {t2} {vddl*bit(c1, 2)} {t2+1n} {vddl*bit(c2, 2)}
+ {t3} {vddl*bit(c2, 2)} {t3+1n} {vddl*bit(c3, 2)}
+ {t4} {vddl*bit(c3, 2)} {t4+1n} {vddl*bit(c4, 2)}
+ {t5} {vddl*bit(c4, 2)} {t5+1n} {vddl*bit(c5, 2)}
+ {t6} {vddl*bit(c5, 2)} {t6+1n} {vddl*bit(c6, 2)}
+ {t7} {vddl*bit(c6, 2)} {t7+1n} {vddl*bit(c7, 2)}
+ {t8} {vddl*bit(c7, 2)} {t8+1n} {vddl*bit(c8, 2)})
rdata2 data2_s data2 100
vdata3 data3_s 0 pwl(0 {vddl*bit(c1, 3)} {t2} {vddl*bit(c1, 3)} {t2+1n} {vddl*bit(c2, 3)}
+ {t3} {vddl*bit(c2, 3)} {t3+1n} {vddl*bit(c3, 3)}
+ {t4} {vddl*bit(c3, 3)} {t4+1n} {vddl*bit(c4, 3)}
+ {t5} {vddl*bit(c4, 3)} {t5+1n} {vddl*bit(c5, 3)}
+ {t6} {vddl*bit(c5, 3)} {t6+1n} {vddl*bit(c6, 3)}
+ {t7} {vddl*bit(c6, 3)} {t7+1n} {vddl*bit(c7, 3)}
+ {t8} {vddl*bit(c7, 3)} {t8+1n} {vddl*bit(c8, 3)})
rdata3 data3_s data3 100
vdata4 data4_s 0 pwl(0 {vddl*bit(c1, 4)} {t2} {vddl*bit(c1, 4)} {t2+1n} {vddl*bit(c2, 4)}
+ {t3} {vddl*bit(c2, 4)} {t3+1n} {vddl*bit(c3, 4)}
+ {t4} {vddl*bit(c3, 4)} {t4+1n} {vddl*bit(c4, 4)}
+ {t5} {vddl*bit(c4, 4)} {t5+1n} {vddl*bit(c5, 4)}
+ {t6} {vddl*bit(c5, 4)} {t6+1n} {vddl*bit(c6, 4)}
+ {t7} {vddl*bit(c6, 4)} {t7+1n} {vddl*bit(c7, 4)}
+ {t8} {vddl*bit(c7, 4)} {t8+1n} {vddl*bit(c8, 4)})
rdata4 data4_s data4 100
vdata5 data5_s 0 pwl(0 {vddl*bit(c1, 5)} {t2} {vddl*bit(c1, 5)} {t2+1n} {vddl*bit(c2, 5)}
+ {t3} {vddl*bit(c2, 5)} {t3+1n} {vddl*bit(c3, 5)}
+ {t4} {vddl*bit(c3, 5)} {t4+1n} {vddl*bit(c4, 5)}
+ {t5} {vddl*bit(c4, 5)} {t5+1n} {vddl*bit(c5, 5)}
+ {t6} {vddl*bit(c5, 5)} {t6+1n} {vddl*bit(c6, 5)}
+ {t7} {vddl*bit(c6, 5)} {t7+1n} {vddl*bit(c7, 5)}
+ {t8} {vddl*bit(c7, 5)} {t8+1n} {vddl*bit(c8, 5)})
rdata5 data5_s data5 100
vdata6 data6_s 0 pwl(0 {vddl*bit(c1, 6)} {t2} {vddl*bit(c1, 6)} {t2+1n} {vddl*bit(c2, 6)}
+ {t3} {vddl*bit(c2, 6)} {t3+1n} {vddl*bit(c3, 6)}
+ {t4} {vddl*bit(c3, 6)} {t4+1n} {vddl*bit(c4, 6)}
+ {t5} {vddl*bit(c4, 6)} {t5+1n} {vddl*bit(c5, 6)}
+ {t6} {vddl*bit(c5, 6)} {t6+1n} {vddl*bit(c6, 6)}
+ {t7} {vddl*bit(c6, 6)} {t7+1n} {vddl*bit(c7, 6)}
+ {t8} {vddl*bit(c7, 6)} {t8+1n} {vddl*bit(c8, 6)})
rdata6 data6_s data6 100
vdata7 data7_s 0 pwl(0 {vddl*bit(c1, 7)} {t2} {vddl*bit(c1, 7)} {t2+1n} {vddl*bit(c2, 7)}
+ {t3} {vddl*bit(c2, 7)} {t3+1n} {vddl*bit(c3, 7)}
+ {t4} {vddl*bit(c3, 7)} {t4+1n} {vddl*bit(c4, 7)}
+ {t5} {vddl*bit(c4, 7)} {t5+1n} {vddl*bit(c5, 7)}
+ {t6} {vddl*bit(c5, 7)} {t6+1n} {vddl*bit(c6, 7)}
+ {t7} {vddl*bit(c6, 7)} {t7+1n} {vddl*bit(c7, 7)}
+ {t8} {vddl*bit(c7, 7)} {t8+1n} {vddl*bit(c8, 7)})
rdata7 data7_s data7 100
vdata8 data8_s 0 pwl(0 {vddl*bit(c1, 8)} {t2} {vddl*bit(c1, 8)} {t2+1n} {vddl*bit(c2, 8)}
+ {t3} {vddl*bit(c2, 8)} {t3+1n} {vddl*bit(c3, 8)}
+ {t4} {vddl*bit(c3, 8)} {t4+1n} {vddl*bit(c4, 8)}
+ {t5} {vddl*bit(c4, 8)} {t5+1n} {vddl*bit(c5, 8)}
+ {t6} {vddl*bit(c5, 8)} {t6+1n} {vddl*bit(c6, 8)}
+ {t7} {vddl*bit(c6, 8)} {t7+1n} {vddl*bit(c7, 8)}
+ {t8} {vddl*bit(c7, 8)} {t8+1n} {vddl*bit(c8, 8)})
rdata8 data8_s data8 100
vdata9 data9_s 0 pwl(0 {vddl*bit(c1, 9)} {t2} {vddl*bit(c1, 9)} {t2+1n} {vddl*bit(c2, 9)}
+ {t3} {vddl*bit(c2, 9)} {t3+1n} {vddl*bit(c3, 9)}
+ {t4} {vddl*bit(c3, 9)} {t4+1n} {vddl*bit(c4, 9)}
+ {t5} {vddl*bit(c4, 9)} {t5+1n} {vddl*bit(c5, 9)}
+ {t6} {vddl*bit(c5, 9)} {t6+1n} {vddl*bit(c6, 9)}
+ {t7} {vddl*bit(c6, 9)} {t7+1n} {vddl*bit(c7, 9)}
+ {t8} {vddl*bit(c7, 9)} {t8+1n} {vddl*bit(c8, 9)})
rdata9 data9_s data9 100

* 0.1 pS on every node lets the operating point converge at ss_cold. 1 pS drained the held
* capacitors by 2.6 nA of pixel current over a 16 us line, and 0.1 pS leaves a tenth of that.
.option rshunt=1e13
* ngspice's default reltol: against 1e-4 it moves no line by more than 0.02 nA or
* 0.02 % (tt and ss_cold, 3 cm2/Vs) for half the CPU
.option reltol=1e-3
.tran 10n 93.8u
.save i(vpix) v(xbalcor.xcore.xfront.cb) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)

.control
set num_threads=1
run

* pixel current 5 ns before Gm lets go, and Cb at the end of regulate, on every line
meas tran i1 find i(vpix) at=21395n
meas tran i2 find i(vpix) at=41995n
meas tran i3 find i(vpix) at=50595n
meas tran i4 find i(vpix) at=59195n
meas tran i5 find i(vpix) at=67795n
meas tran i6 find i(vpix) at=76395n
meas tran i7 find i(vpix) at=84995n
meas tran i8 find i(vpix) at=93595n
meas tran cb1 find v(xbalcor.xcore.xfront.cb) at=15125n
meas tran cb2 find v(xbalcor.xcore.xfront.cb) at=23725n
meas tran cb3 find v(xbalcor.xcore.xfront.cb) at=44325n
meas tran cb4 find v(xbalcor.xcore.xfront.cb) at=52925n
meas tran cb5 find v(xbalcor.xcore.xfront.cb) at=61525n
meas tran cb6 find v(xbalcor.xcore.xfront.cb) at=70125n
meas tran cb7 find v(xbalcor.xcore.xfront.cb) at=78725n
meas tran cb8 find v(xbalcor.xcore.xfront.cb) at=87325n

* a line fails when its error exceeds both 2 % and 2 nA; the first three lines are the
* pixel reprogrammed 1000, 10 and 0, the other five the mid codes
let code = vector(8)
let ipix = vector(8)
let cb = vector(8)
let code[0] = v(code1)[0]
let ipix[0] = i1*1e9
let cb[0] = cb1
let code[1] = v(code2)[0]
let ipix[1] = i2*1e9
let cb[1] = cb2
let code[2] = v(code3)[0]
let ipix[2] = i3*1e9
let cb[2] = cb3
let code[3] = v(code4)[0]
let ipix[3] = i4*1e9
let cb[3] = cb4
let code[4] = v(code5)[0]
let ipix[4] = i5*1e9
let cb[4] = cb5
let code[5] = v(code6)[0]
let ipix[5] = i6*1e9
let cb[5] = cb6
let code[6] = v(code7)[0]
let ipix[6] = i7*1e9
let cb[6] = cb7
let code[7] = v(code8)[0]
let ipix[7] = i8*1e9
let cb[7] = cb8
let err = ipix - code
let failures = 0
let mid_failures = 0
let k = 0
while k < 8
  let line_na = ipix[k]
  echo "line $&k: $&line_na nA"
  if abs(err[k]) > 2 & abs(err[k]) > 0.02*code[k]
    if k < 3
      let failures = failures + 1
    else
      let mid_failures = mid_failures + 1
    end
  end
  let k = k + 1
end
echo "failures = $&failures"
echo "mid_failures = $&mid_failures"

* the sink must start every line from the same place
let cb_spread_mv = 1000*(vecmax(cb) - vecmin(cb))
echo "cb_spread_mv = $&cb_spread_mv"
rusage time
.endc
.end
