Balcor power bench: zero-data lines, supply currents less the column's
.param icol=183e-6 pixel_mu=30
.param vdd=3.3 vddl=1.2

* The first line after reset regulates 3 us longer, so it only leads in, and the
* window holds the two short lines that follow it at the minimum period.
.param t0=1u period=8.6u first={period+3u}
.param t_start={t0+first} t_stop={t_start+2*period} t_end={t_stop+100n}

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

* macro and panel, with the column current read at the pin
xbalcor vdda vddl 0 ibias vcol vpre nc dl scan trim0 trim1 trim2 trim3 trim4 trim5
+ p_scan p_pre p_pre_b p_cbpre p_cbpre_b p_reg p_reg_b p_byp
+ p_byp_b p_ref p_ref_b p_park p_park_b p_sense p_sense_b p_bal
+ p_bal_b p_prog p_prog_b p_trim p_trim_b p_gm_c p_gm_c_b p_gm_m
+ p_gm_m_b p_gm_f p_gm_f_b p_upper p_upper_b p_bits0 p_bits0_b p_bits1
+ p_bits1_b p_bits2 p_bits2_b p_bits3 p_bits3_b p_bits4 p_bits4_b p_bits5
+ p_bits5_b p_bits6 p_bits6_b p_bits7 p_bits7_b p_bits8 p_bits8_b p_bits9
+ p_bits9_b balcor
vcolumn nc column 0
xpanel column dl scan 0 pixel_source panel icol={icol} mu={pixel_mu}
vpix pixel_source 0 0
vwin_start win_start 0 {t_start}
vwin_stop win_stop 0 {t_stop}

* sequencer inputs: reset released at 200 ns, a line pulse between clock
* edges for each line, code 0 and the short address as static levels
vrst rst_n_s 0 pwl(0 0 200n 0 201n {vddl})
rrst rst_n_s rst_n 100
vline line_s 0 pwl(0 0 {t0-25n} 0 {t0-24n} {vddl} {t0+25n} {vddl} {t0+26n} 0
+ {t_start-25n} 0 {t_start-24n} {vddl} {t_start+25n} {vddl} {t_start+26n} 0
+ {t_start+period-25n} 0 {t_start+period-24n} {vddl} {t_start+period+25n} {vddl} {t_start+period+26n} 0)
rline line_s line 100
vaddr_long addr_long 0 0
vdata0 data0 0 0
vdata1 data1 0 0
vdata2 data2 0 0
vdata3 data3 0 0
vdata4 data4 0 0
vdata5 data5 0 0
vdata6 data6 0 0
vdata7 data7 0 0
vdata8 data8 0 0
vdata9 data9 0 0

* 0.1 pS on every node lets the operating point converge at ss_cold. 1 pS drained the held
* capacitors by 2.6 nA of pixel current over a 16 us line, and 0.1 pS leaves a tenth of that.
.option rshunt=1e13
.tran 10n {t_end}
.save i(vdda) i(vddl) i(vcolumn) i(vcol_src) i(vpre_src) v(vdda) v(vddl) v(win_start) v(win_stop)

.control
set num_threads=1
run
let t1 = v(win_start)[0]
let t2 = v(win_stop)[0]
let vd = v(vdda)[0]
let vl = v(vddl)[0]

* power that the sources deliver, less the column's share of vdda
let p_all = -vd*i(vdda) - vl*i(vddl) - 1.8*i(vcol_src) - 0.4*i(vpre_src)
let p_less = p_all - vd*i(vcolumn)
meas tran p_w avg p_less from=$&t1 to=$&t2
meas tran icol_a avg i(vcolumn) from=$&t1 to=$&t2
let p_mw = p_w*1000
let icol_ua = icol_a*1e6
echo "p_mw = $&p_mw"
echo "icol_ua = $&icol_ua"
rusage time
.endc
.end
