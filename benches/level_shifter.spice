Balcor level_shifter bench: delays, crossing level, edges, static current, output levels and power-up state

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/netlist/level_shifter.spice
.param vdd=3.3 vddl=1.2
.temp 27
.option method=gear reltol=1e-4

* supplies
vdda vdda 0 {vdd}
vlogic vddl 0 {vddl}
vgnd vss 0 0

* one sequencer phase and its complement, 1 ns edges through 1 kOhm into kit buffers
vphase phase 0 pwl(0 0 20n 0 21n {vddl} 70n {vddl} 71n 0)
vphaseb phaseb 0 pwl(0 {vddl} 20n {vddl} 21n 0 70n 0 71n {vddl})
rphase phase phase_r 1k
rphaseb phaseb phaseb_r 1k
xbuf in phase_r vddl vss sg13g2_buf_1
xbufb inb phaseb_r vddl vss sg13g2_buf_1

xdut in inb out outb vdda vss level_shifter

* switch and dummy gates
cout out vss 50f
coutb outb vss 50f

* power-up with both inputs low: vdda ramps in 10 us while vddl stays at 0
vdda_up vdda_up 0 pwl(0 0 1u 0 11u {vdd})
vlogic_up vddl_up 0 0
xbuf_up in_up vss vddl_up vss sg13g2_buf_1
xbufb_up inb_up vss vddl_up vss sg13g2_buf_1
xup in_up inb_up out_up outb_up vdda_up vss level_shifter
cout_up out_up vss 50f
coutb_up outb_up vss 50f

.control
save v(in) v(out) v(outb) v(vdda) v(vddl) i(vdda) v(out_up) v(outb_up) i(vdda_up)
tran 0.05n 120n
let vhigh = v(vdda)[0]
let vlogic = v(vddl)[0]

* delays from the in edge, 50 % to 50 %
meas tran d_out_rise trig v(in) val={vlogic/2} rise=1 targ v(out) val={vhigh/2} rise=1
meas tran d_outb_fall trig v(in) val={vlogic/2} rise=1 targ v(outb) val={vhigh/2} fall=1
meas tran d_out_fall trig v(in) val={vlogic/2} fall=1 targ v(out) val={vhigh/2} fall=1
meas tran d_outb_rise trig v(in) val={vlogic/2} fall=1 targ v(outb) val={vhigh/2} rise=1
let delay_out_rise_ns = d_out_rise * 1e9
let delay_outb_fall_ns = d_outb_fall * 1e9
let delay_out_fall_ns = d_out_fall * 1e9
let delay_outb_rise_ns = d_outb_rise * 1e9
let rise_all = vector(2)
let rise_all[0] = delay_out_rise_ns
let rise_all[1] = delay_outb_fall_ns
let delay_rise_ns = vecmax(rise_all)
let fall_all = vector(2)
let fall_all[0] = delay_out_fall_ns
let fall_all[1] = delay_outb_rise_ns
let delay_fall_ns = vecmax(fall_all)

* where out and outb cross, in percent of vdda
meas tran x_rise find v(out) when v(out)=v(outb) cross=1
meas tran x_fall find v(out) when v(out)=v(outb) cross=2
let cross_rise_pct = x_rise / vhigh * 100
let cross_fall_pct = x_fall / vhigh * 100

* slowest 10 % to 90 % edge of out and outb
meas tran e_out_rise trig v(out) val={0.1*vhigh} rise=1 targ v(out) val={0.9*vhigh} rise=1
meas tran e_outb_rise trig v(outb) val={0.1*vhigh} rise=1 targ v(outb) val={0.9*vhigh} rise=1
meas tran e_out_fall trig v(out) val={0.9*vhigh} fall=1 targ v(out) val={0.1*vhigh} fall=1
meas tran e_outb_fall trig v(outb) val={0.9*vhigh} fall=1 targ v(outb) val={0.1*vhigh} fall=1
let edge_all = vector(4)
let edge_all[0] = e_out_rise
let edge_all[1] = e_outb_rise
let edge_all[2] = e_out_fall
let edge_all[3] = e_outb_fall
let edge_ns = vecmax(edge_all) * 1e9

* vdda current once settled in each state
meas tran i_in_high avg i(vdda) from=50n to=69n
meas tran i_in_low avg i(vdda) from=100n to=119n
let static_all = vector(2)
let static_all[0] = abs(i_in_high)
let static_all[1] = abs(i_in_low)
let static_ua = vecmax(static_all) * 1e6

* output levels in each state
meas tran l_out_high find v(out) at=69n
meas tran l_outb_high find v(outb) at=69n
meas tran l_out_low find v(out) at=119n
meas tran l_outb_low find v(outb) at=119n
let out_in_high_v = l_out_high
let outb_in_high_v = l_outb_high
let out_in_low_v = l_out_low
let outb_in_low_v = l_outb_low

print delay_rise_ns
print delay_fall_ns
print static_ua
print delay_out_rise_ns
print delay_outb_fall_ns
print delay_out_fall_ns
print delay_outb_rise_ns
print cross_rise_pct
print cross_fall_pct
print edge_ns
print out_in_high_v
print outb_in_high_v
print out_in_low_v
print outb_in_low_v

* state and current once vdda is up with both inputs still low
tran 10n 30u
meas tran l_out_up find v(out_up) at=30u
meas tran l_outb_up find v(outb_up) at=30u
meas tran i_up avg i(vdda_up) from=25u to=30u
let out_both_low_v = l_out_up
let outb_both_low_v = l_outb_up
let static_both_low_ua = abs(i_up) * 1e6
print out_both_low_v
print outb_both_low_v
print static_both_low_ua
.endc

.end
