Balcor column bench at mid codes: six short lines with the sequencer in the loop
.param icol=183e-6 pixel_mu=30
.param vdd=3.3 vddl=1.2

* codes of the six lines, each short (4 us address time)
.param c1=1000 c2=30 c3=100 c4=127 c5=128 c6=300
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}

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

* Lines back to back at the minimum period of a short line, starting at 10, 21.6, 30.2,
* 38.8, 47.4 and 56 us. The first line waits for the bias to settle and regulates 3 us
* longer. Each code is set 75 ns before its line pulse.
vline line_s 0 pwl(0 0 9975n 0 9976n {vddl} 10025n {vddl} 10026n 0
+ 21575n 0 21576n {vddl} 21625n {vddl} 21626n 0 30175n 0 30176n {vddl} 30225n {vddl} 30226n 0
+ 38775n 0 38776n {vddl} 38825n {vddl} 38826n 0 47375n 0 47376n {vddl} 47425n {vddl} 47426n 0
+ 55975n 0 55976n {vddl} 56025n {vddl} 56026n 0)
rline line_s line 100
vaddr_long addr_long 0 0

.param t2=21500n t3=30100n t4=38700n t5=47300n t6=55900n
vdata0 data0_s 0 pwl(0 {vddl*bit(c1, 0)} {t2} {vddl*bit(c1, 0)} {t2+1n} {vddl*bit(c2, 0)} {t3} {vddl*bit(c2, 0)}
+ {t3+1n} {vddl*bit(c3, 0)} {t4} {vddl*bit(c3, 0)} {t4+1n} {vddl*bit(c4, 0)} {t5} {vddl*bit(c4, 0)}
+ {t5+1n} {vddl*bit(c5, 0)} {t6} {vddl*bit(c5, 0)} {t6+1n} {vddl*bit(c6, 0)})
rdata0 data0_s data0 100
vdata1 data1_s 0 pwl(0 {vddl*bit(c1, 1)} {t2} {vddl*bit(c1, 1)} {t2+1n} {vddl*bit(c2, 1)} {t3} {vddl*bit(c2, 1)}
+ {t3+1n} {vddl*bit(c3, 1)} {t4} {vddl*bit(c3, 1)} {t4+1n} {vddl*bit(c4, 1)} {t5} {vddl*bit(c4, 1)}
+ {t5+1n} {vddl*bit(c5, 1)} {t6} {vddl*bit(c5, 1)} {t6+1n} {vddl*bit(c6, 1)})
rdata1 data1_s data1 100
vdata2 data2_s 0 pwl(0 {vddl*bit(c1, 2)} {t2} {vddl*bit(c1, 2)} {t2+1n} {vddl*bit(c2, 2)} {t3} {vddl*bit(c2, 2)}
+ {t3+1n} {vddl*bit(c3, 2)} {t4} {vddl*bit(c3, 2)} {t4+1n} {vddl*bit(c4, 2)} {t5} {vddl*bit(c4, 2)}
+ {t5+1n} {vddl*bit(c5, 2)} {t6} {vddl*bit(c5, 2)} {t6+1n} {vddl*bit(c6, 2)})
rdata2 data2_s data2 100
vdata3 data3_s 0 pwl(0 {vddl*bit(c1, 3)} {t2} {vddl*bit(c1, 3)} {t2+1n} {vddl*bit(c2, 3)} {t3} {vddl*bit(c2, 3)}
+ {t3+1n} {vddl*bit(c3, 3)} {t4} {vddl*bit(c3, 3)} {t4+1n} {vddl*bit(c4, 3)} {t5} {vddl*bit(c4, 3)}
+ {t5+1n} {vddl*bit(c5, 3)} {t6} {vddl*bit(c5, 3)} {t6+1n} {vddl*bit(c6, 3)})
rdata3 data3_s data3 100
vdata4 data4_s 0 pwl(0 {vddl*bit(c1, 4)} {t2} {vddl*bit(c1, 4)} {t2+1n} {vddl*bit(c2, 4)} {t3} {vddl*bit(c2, 4)}
+ {t3+1n} {vddl*bit(c3, 4)} {t4} {vddl*bit(c3, 4)} {t4+1n} {vddl*bit(c4, 4)} {t5} {vddl*bit(c4, 4)}
+ {t5+1n} {vddl*bit(c5, 4)} {t6} {vddl*bit(c5, 4)} {t6+1n} {vddl*bit(c6, 4)})
rdata4 data4_s data4 100
vdata5 data5_s 0 pwl(0 {vddl*bit(c1, 5)} {t2} {vddl*bit(c1, 5)} {t2+1n} {vddl*bit(c2, 5)} {t3} {vddl*bit(c2, 5)}
+ {t3+1n} {vddl*bit(c3, 5)} {t4} {vddl*bit(c3, 5)} {t4+1n} {vddl*bit(c4, 5)} {t5} {vddl*bit(c4, 5)}
+ {t5+1n} {vddl*bit(c5, 5)} {t6} {vddl*bit(c5, 5)} {t6+1n} {vddl*bit(c6, 5)})
rdata5 data5_s data5 100
vdata6 data6_s 0 pwl(0 {vddl*bit(c1, 6)} {t2} {vddl*bit(c1, 6)} {t2+1n} {vddl*bit(c2, 6)} {t3} {vddl*bit(c2, 6)}
+ {t3+1n} {vddl*bit(c3, 6)} {t4} {vddl*bit(c3, 6)} {t4+1n} {vddl*bit(c4, 6)} {t5} {vddl*bit(c4, 6)}
+ {t5+1n} {vddl*bit(c5, 6)} {t6} {vddl*bit(c5, 6)} {t6+1n} {vddl*bit(c6, 6)})
rdata6 data6_s data6 100
vdata7 data7_s 0 pwl(0 {vddl*bit(c1, 7)} {t2} {vddl*bit(c1, 7)} {t2+1n} {vddl*bit(c2, 7)} {t3} {vddl*bit(c2, 7)}
+ {t3+1n} {vddl*bit(c3, 7)} {t4} {vddl*bit(c3, 7)} {t4+1n} {vddl*bit(c4, 7)} {t5} {vddl*bit(c4, 7)}
+ {t5+1n} {vddl*bit(c5, 7)} {t6} {vddl*bit(c5, 7)} {t6+1n} {vddl*bit(c6, 7)})
rdata7 data7_s data7 100
vdata8 data8_s 0 pwl(0 {vddl*bit(c1, 8)} {t2} {vddl*bit(c1, 8)} {t2+1n} {vddl*bit(c2, 8)} {t3} {vddl*bit(c2, 8)}
+ {t3+1n} {vddl*bit(c3, 8)} {t4} {vddl*bit(c3, 8)} {t4+1n} {vddl*bit(c4, 8)} {t5} {vddl*bit(c4, 8)}
+ {t5+1n} {vddl*bit(c5, 8)} {t6} {vddl*bit(c5, 8)} {t6+1n} {vddl*bit(c6, 8)})
rdata8 data8_s data8 100
vdata9 data9_s 0 pwl(0 {vddl*bit(c1, 9)} {t2} {vddl*bit(c1, 9)} {t2+1n} {vddl*bit(c2, 9)} {t3} {vddl*bit(c2, 9)}
+ {t3+1n} {vddl*bit(c3, 9)} {t4} {vddl*bit(c3, 9)} {t4+1n} {vddl*bit(c4, 9)} {t5} {vddl*bit(c4, 9)}
+ {t5+1n} {vddl*bit(c5, 9)} {t6} {vddl*bit(c5, 9)} {t6+1n} {vddl*bit(c6, 9)})
rdata9 data9_s data9 100

* line codes for the control block
vcode1 code1 0 {c1}
vcode2 code2 0 {c2}
vcode3 code3 0 {c3}
vcode4 code4 0 {c4}
vcode5 code5 0 {c5}
vcode6 code6 0 {c6}

* 0.1 pS on every node lets the operating point converge at ss_cold (see the column bench)
.option rshunt=1e13
.tran 10n 64.6u
.save i(vpix) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)

.control
set num_threads=1
run

* pixel current 5 ns before Gm lets go of each line
meas tran i1 find i(vpix) at=21395n
meas tran i2 find i(vpix) at=29995n
meas tran i3 find i(vpix) at=38595n
meas tran i4 find i(vpix) at=47195n
meas tran i5 find i(vpix) at=55795n
meas tran i6 find i(vpix) at=64395n

* a line fails when its error exceeds both 2 % and 2 nA
let code = vector(6)
let code[0] = v(code1)[0]
let code[1] = v(code2)[0]
let code[2] = v(code3)[0]
let code[3] = v(code4)[0]
let code[4] = v(code5)[0]
let code[5] = v(code6)[0]
let ipix = vector(6)
let ipix[0] = i1*1e9
let ipix[1] = i2*1e9
let ipix[2] = i3*1e9
let ipix[3] = i4*1e9
let ipix[4] = i5*1e9
let ipix[5] = i6*1e9
let err = ipix - code
let l1 = ipix[0]
let l2 = ipix[1]
let l3 = ipix[2]
let l4 = ipix[3]
let l5 = ipix[4]
let l6 = ipix[5]
echo "lines, nA: $&l1 $&l2 $&l3 $&l4 $&l5 $&l6"
let failures = 0
let k = 0
while k < 6
  if abs(err[k]) > 2 & abs(err[k]) > 0.02*code[k]
    let failures = failures + 1
  end
  let k = k + 1
end
echo "failures = $&failures"
rusage time
.endc
.end
