* Sequencer in Icarus through d_cosim, between vddl-level analog nodes

* d_cosim shortens the analog step when an output changes more than its delay
* before the end of that step, and if the shortened step then fails to
* converge, ngspice goes back behind Icarus, which reports a time reversal. We
* set the delay to the benches' largest step (10 ns), so that every output
* passes straight on. With the buffers below, a phase starts to move 12 ns
* after its clock edge.
*
* These devices make ngspice lower trtol from 7 to 1 for the whole circuit. We
* leave it there, because with xtrtol=7 the benches stopped at the program
* step's first edge at ff_hot.
.model sequencer_in adc_bridge in_low={vddl/2} in_high={vddl/2}
.model sequencer_rtl d_cosim simulation="ivlng" delay=10n
+ sim_args=["$ROOT/build/rtl/sequencer.vvp"]
.model sequencer_true d_buffer rise_delay=2n fall_delay=2n
.model sequencer_complement d_inverter rise_delay=2n fall_delay=2n
.model sequencer_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2}
+ t_rise=1n t_fall=1n

* Inputs. The clock is made inside the Verilog.
asequencer_in [ rst_n line addr_long data9 data8 data7 data6 data5 data4
+ data3 data2 data1 data0 ]
+ [ seq_rst_n seq_line seq_addr_long seq_data9 seq_data8 seq_data7 seq_data6
+ seq_data5 seq_data4 seq_data3 seq_data2 seq_data1 seq_data0 ]
+ sequencer_in

* The vectors follow the module's port order, each bus MSB first. The
* RTL names reg and ref reg_switch and ref_switch, as both are keywords.
asequencer [ seq_rst_n seq_line seq_addr_long seq_data9 seq_data8 seq_data7
+ seq_data6 seq_data5 seq_data4 seq_data3 seq_data2 seq_data1 seq_data0 ]
+ [ seq_scan seq_pre_b seq_cbpre_b seq_reg_b seq_byp seq_ref_b seq_park_b
+ seq_sense seq_bal seq_prog seq_trim seq_gm_c seq_gm_m seq_gm_f seq_upper
+ seq_bits9 seq_bits8 seq_bits7 seq_bits6 seq_bits5 seq_bits4 seq_bits3
+ seq_bits2 seq_bits1 seq_bits0 ]
+ sequencer_rtl

* Each output is the member of its pair that is low at idle. A buffer and an
* inverter of equal delay make the pair, which the operating point then sees
* in the idle state. An inverting dac_bridge would not do, because it steps
* rather than ramps.
at_scan seq_scan t_scan sequencer_true
at_scan_b seq_scan t_scan_b sequencer_complement
at_pre_b seq_pre_b t_pre_b sequencer_true
at_pre seq_pre_b t_pre sequencer_complement
at_cbpre_b seq_cbpre_b t_cbpre_b sequencer_true
at_cbpre seq_cbpre_b t_cbpre sequencer_complement
at_reg_b seq_reg_b t_reg_b sequencer_true
at_reg seq_reg_b t_reg sequencer_complement
at_byp seq_byp t_byp sequencer_true
at_byp_b seq_byp t_byp_b sequencer_complement
at_ref_b seq_ref_b t_ref_b sequencer_true
at_ref seq_ref_b t_ref sequencer_complement
at_park_b seq_park_b t_park_b sequencer_true
at_park seq_park_b t_park sequencer_complement
at_sense seq_sense t_sense sequencer_true
at_sense_b seq_sense t_sense_b sequencer_complement
at_bal seq_bal t_bal sequencer_true
at_bal_b seq_bal t_bal_b sequencer_complement
at_prog seq_prog t_prog sequencer_true
at_prog_b seq_prog t_prog_b sequencer_complement
at_trim seq_trim t_trim sequencer_true
at_trim_b seq_trim t_trim_b sequencer_complement
at_gm_c seq_gm_c t_gm_c sequencer_true
at_gm_c_b seq_gm_c t_gm_c_b sequencer_complement
at_gm_m seq_gm_m t_gm_m sequencer_true
at_gm_m_b seq_gm_m t_gm_m_b sequencer_complement
at_gm_f seq_gm_f t_gm_f sequencer_true
at_gm_f_b seq_gm_f t_gm_f_b sequencer_complement
at_upper seq_upper t_upper sequencer_true
at_upper_b seq_upper t_upper_b sequencer_complement
at_bits9 seq_bits9 t_bits9 sequencer_true
at_bits9_b seq_bits9 t_bits9_b sequencer_complement
at_bits8 seq_bits8 t_bits8 sequencer_true
at_bits8_b seq_bits8 t_bits8_b sequencer_complement
at_bits7 seq_bits7 t_bits7 sequencer_true
at_bits7_b seq_bits7 t_bits7_b sequencer_complement
at_bits6 seq_bits6 t_bits6 sequencer_true
at_bits6_b seq_bits6 t_bits6_b sequencer_complement
at_bits5 seq_bits5 t_bits5 sequencer_true
at_bits5_b seq_bits5 t_bits5_b sequencer_complement
at_bits4 seq_bits4 t_bits4 sequencer_true
at_bits4_b seq_bits4 t_bits4_b sequencer_complement
at_bits3 seq_bits3 t_bits3 sequencer_true
at_bits3_b seq_bits3 t_bits3_b sequencer_complement
at_bits2 seq_bits2 t_bits2 sequencer_true
at_bits2_b seq_bits2 t_bits2_b sequencer_complement
at_bits1 seq_bits1 t_bits1 sequencer_true
at_bits1_b seq_bits1 t_bits1_b sequencer_complement
at_bits0 seq_bits0 t_bits0 sequencer_true
at_bits0_b seq_bits0 t_bits0_b sequencer_complement

asequencer_out [ t_scan t_scan_b t_pre_b t_pre t_cbpre_b t_cbpre t_reg_b
+ t_reg t_byp t_byp_b t_ref_b t_ref t_park_b t_park t_sense t_sense_b t_bal
+ t_bal_b t_prog t_prog_b t_trim t_trim_b t_gm_c t_gm_c_b t_gm_m t_gm_m_b
+ t_gm_f t_gm_f_b t_upper t_upper_b t_bits9 t_bits9_b t_bits8 t_bits8_b
+ t_bits7 t_bits7_b t_bits6 t_bits6_b t_bits5 t_bits5_b t_bits4 t_bits4_b
+ t_bits3 t_bits3_b t_bits2 t_bits2_b t_bits1 t_bits1_b t_bits0 t_bits0_b ]
+ [ s_scan s_scan_b s_pre_b s_pre s_cbpre_b s_cbpre s_reg_b s_reg s_byp
+ s_byp_b s_ref_b s_ref s_park_b s_park s_sense s_sense_b s_bal s_bal_b
+ s_prog s_prog_b s_trim s_trim_b s_gm_c s_gm_c_b s_gm_m s_gm_m_b s_gm_f
+ s_gm_f_b s_upper s_upper_b s_bits9 s_bits9_b s_bits8 s_bits8_b s_bits7
+ s_bits7_b s_bits6 s_bits6_b s_bits5 s_bits5_b s_bits4 s_bits4_b s_bits3
+ s_bits3_b s_bits2 s_bits2_b s_bits1 s_bits1_b s_bits0 s_bits0_b ]
+ sequencer_out

* Marker edges 2 ns ahead of every phase edge. Reached in one long step, a
* phase edge sometimes stopped the transient with a time step too small at
* the level shifters. The marker's breakpoints cut the step before the edge
* to 1 ns, as the clock's edges did when the clock was an analog source.
asequencer_mark [ seq_scan seq_pre_b seq_cbpre_b seq_reg_b seq_byp seq_ref_b
+ seq_park_b seq_sense seq_bal seq_prog seq_trim seq_gm_c seq_gm_m seq_gm_f
+ seq_upper seq_bits9 seq_bits8 seq_bits7 seq_bits6 seq_bits5 seq_bits4
+ seq_bits3 seq_bits2 seq_bits1 seq_bits0 ]
+ [ m_scan m_pre_b m_cbpre_b m_reg_b m_byp m_ref_b m_park_b m_sense m_bal
+ m_prog m_trim m_gm_c m_gm_m m_gm_f m_upper m_bits9 m_bits8 m_bits7 m_bits6
+ m_bits5 m_bits4 m_bits3 m_bits2 m_bits1 m_bits0 ]
+ sequencer_out

* Every phase through 100 Ohm, as from a driving gate
rp_scan s_scan p_scan 100
rp_scan_b s_scan_b p_scan_b 100
rp_pre_b s_pre_b p_pre_b 100
rp_pre s_pre p_pre 100
rp_cbpre_b s_cbpre_b p_cbpre_b 100
rp_cbpre s_cbpre p_cbpre 100
rp_reg_b s_reg_b p_reg_b 100
rp_reg s_reg p_reg 100
rp_byp s_byp p_byp 100
rp_byp_b s_byp_b p_byp_b 100
rp_ref_b s_ref_b p_ref_b 100
rp_ref s_ref p_ref 100
rp_park_b s_park_b p_park_b 100
rp_park s_park p_park 100
rp_sense s_sense p_sense 100
rp_sense_b s_sense_b p_sense_b 100
rp_bal s_bal p_bal 100
rp_bal_b s_bal_b p_bal_b 100
rp_prog s_prog p_prog 100
rp_prog_b s_prog_b p_prog_b 100
rp_trim s_trim p_trim 100
rp_trim_b s_trim_b p_trim_b 100
rp_gm_c s_gm_c p_gm_c 100
rp_gm_c_b s_gm_c_b p_gm_c_b 100
rp_gm_m s_gm_m p_gm_m 100
rp_gm_m_b s_gm_m_b p_gm_m_b 100
rp_gm_f s_gm_f p_gm_f 100
rp_gm_f_b s_gm_f_b p_gm_f_b 100
rp_upper s_upper p_upper 100
rp_upper_b s_upper_b p_upper_b 100
rp_bits9 s_bits9 p_bits9 100
rp_bits9_b s_bits9_b p_bits9_b 100
rp_bits8 s_bits8 p_bits8 100
rp_bits8_b s_bits8_b p_bits8_b 100
rp_bits7 s_bits7 p_bits7 100
rp_bits7_b s_bits7_b p_bits7_b 100
rp_bits6 s_bits6 p_bits6 100
rp_bits6_b s_bits6_b p_bits6_b 100
rp_bits5 s_bits5 p_bits5 100
rp_bits5_b s_bits5_b p_bits5_b 100
rp_bits4 s_bits4 p_bits4 100
rp_bits4_b s_bits4_b p_bits4_b 100
rp_bits3 s_bits3 p_bits3 100
rp_bits3_b s_bits3_b p_bits3_b 100
rp_bits2 s_bits2 p_bits2 100
rp_bits2_b s_bits2_b p_bits2_b 100
rp_bits1 s_bits1 p_bits1 100
rp_bits1_b s_bits1_b p_bits1_b 100
rp_bits0 s_bits0 p_bits0 100
rp_bits0_b s_bits0_b p_bits0_b 100
