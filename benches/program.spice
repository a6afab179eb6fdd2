Balcor program bench: one line at the row's code, Icol and mobility
.param data_code=1000 icol=183e-6 t_addr_us=4 pixel_mu=30
.param vdd=3.3 vddl=1.2

* one line starting at t0, which runs for its minimum period (the address
* time plus 4.6 us, and 3 us more as the first line after reset); the run
* stops 100 ns after it
.param t0=1u t_end={t0+(t_addr_us+7.7)*1e-6}
.param long_line={t_addr_us > 4 ? 1 : 0}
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

* row values for the control block
vcode code 0 {data_code}
vtend tend 0 {t_end}

* sequencer inputs: reset released at 200 ns, one line pulse between clock
* edges, and the row's code and address length as static levels
vrst rst_n_s 0 pwl(0 0 200n 0 201n {vddl})
rrst rst_n_s rst_n 100
vline line_s 0 pwl(0 0 {t0-25n} 0 {t0-24n} {vddl} {t0+25n} {vddl} {t0+26n} 0)
rline line_s line 100
vaddr_long addr_long 0 {vddl*long_line}
vdata0 data0 0 {vddl*b0}
vdata1 data1 0 {vddl*b1}
vdata2 data2 0 {vddl*b2}
vdata3 data3 0 {vddl*b3}
vdata4 data4 0 {vddl*b4}
vdata5 data5 0 {vddl*b5}
vdata6 data6 0 {vddl*b6}
vdata7 data7 0 {vddl*b7}
vdata8 data8 0 {vddl*b8}
vdata9 data9 0 {vddl*b9}

* 0.1 pS on every node lets the operating point converge at ss_cold. 1 pS drained the held
* capacitors by 2.6 nA of pixel current over a 16 us line, and 0.1 pS leaves a tenth of that.
.option rshunt=1e13
.tran 10n {t_end}
.save i(vpix) v(code) v(tend) v(vddl) v(p_prog) v(nc) v(dl) v(xpanel.gate)

.control
set num_threads=1
run
set wr_vecnames
wrdata program_wave.txt v(dl) i(vpix)

* read the pixel 5 ns before Gm lets go, where the prog phase falls
let half = v(vddl)[0]/2
meas tran t_release when v(p_prog)=$&half fall=1
let tm = t_release - 5n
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
