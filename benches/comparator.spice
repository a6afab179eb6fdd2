Balcor comparator bench: trip points, hysteresis, decision delay, supply current and output levels

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/netlist/comparator.spice
.param vdd=3.3 vddl=1.2
.temp 27
.option method=gear reltol=1e-4

* The second run sets steps=1 and the trip levels that the first run found.
.param vpre=0.4 steps=0 rise_at=1.4 fall_at=1.4

* supplies, the flop on its own so that vddl carries the cell alone
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vflop vddl_flop 0 {vddl}
vgnd vss 0 0

* ib sunk by an NMOS mirror as in the bias block, with its wire
vbias vbias 0 {vdd}
ibias vbias nbias 1u
xmbias_ref nbias nbias 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1
xmbias_out ib nbias 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1
cib ib 0 20f

* vpre through 100 Ohm, en from a level shifter with 1 ns edges
vpre_src vpre_s 0 {vpre}
rpre vpre_s vpre 100
ven en_s 0 pwl(0 0 5u 0 5.001u {vdd})
ren en_s en 1k

* data line: slow ramps and the output levels in the first run, steps in the second
vramp ramp_s 0 pwl(0 {(1-steps)*vpre}
+ 10u {(1-steps)*vpre} 12u {(1-steps)*(vpre+0.75)} 212u {(1-steps)*(vpre+1.25)} 214u {(1-steps)*2.3}
+ 224u {(1-steps)*2.3} 226u {(1-steps)*(vpre+1.25)} 426u {(1-steps)*(vpre+0.75)} 428u {(1-steps)*vpre})
vstep dl_s ramp_s pwl(0 {steps*(rise_at-0.1)}
+ 10u {steps*(rise_at-0.1)} 10.005u {steps*(rise_at+0.05)} 14u {steps*(rise_at+0.05)} 14.005u {steps*(fall_at+0.1)}
+ 18u {steps*(fall_at+0.1)} 18.005u {steps*(fall_at-0.05)})
rdl dl_s inp 1k

xdut inp vpre out en ib vdda vddl vss comparator

* one sequencer flop input and its wire
xflop q qn 0 out vddl_flop vddl_flop 0 sg13g2_dfrbp_1
cwire out 0 10f

.control
save v(inp) v(vpre) v(out) v(en) v(vdda) v(vddl) i(vdda) i(vddl)
tran 100n 438u
let vlogic = v(vddl)[0]

* trip points on the ramps at 2.5 mV/us
meas tran rise_v find v(inp) when v(out)={vlogic/2} rise=1 from=12u
meas tran fall_v find v(inp) when v(out)={vlogic/2} fall=1 from=224u
meas tran rise_pre find v(vpre) when v(out)={vlogic/2} rise=1 from=12u
meas tran fall_pre find v(vpre) when v(out)={vlogic/2} fall=1 from=224u
let trip_rise_mv = (rise_v - rise_pre) * 1000
let trip_fall_mv = (fall_v - fall_pre) * 1000
let hysteresis_mv = trip_rise_mv - trip_fall_mv

* supply current off, then on with out high and with out low
meas tran i_off avg i(vdda) from=3u to=5u
meas tran il_off avg i(vddl) from=3u to=5u
meas tran i_high avg i(vdda) from=218u to=223u
meas tran il_high avg i(vddl) from=218u to=223u
meas tran i_low avg i(vdda) from=432u to=437u
meas tran il_low avg i(vddl) from=432u to=437u
let supply_off_ua = -(i_off + il_off) * 1e6
let supply_high_ua = -(i_high + il_high) * 1e6
let supply_low_ua = -(i_low + il_low) * 1e6
let supply_on_ua = supply_high_ua
if supply_low_ua > supply_high_ua
  let supply_on_ua = supply_low_ua
end

* output levels: off, dl at 2.3 V, dl at vpre
meas tran l_off find v(out) at=5u
meas tran l_high find v(out) at=223u
meas tran l_low find v(out) at=437u
let out_off_v = l_off
let out_high_v = l_high
let out_low_v = l_low

* A new run makes a new plot, so this run's figures are printed now.
print trip_rise_mv
print trip_fall_mv
print hysteresis_mv
print supply_on_ua
print supply_off_ua
print supply_high_ua
print supply_low_ua
print out_high_v
print out_low_v
print out_off_v

* 50 mV steps past each trip point from 100 mV on the other side
let rise_at = rise_v
let fall_at = fall_v
alterparam rise_at = $&rise_at
alterparam fall_at = $&fall_at
alterparam steps = 1
reset
tran 5n 22u
let vhigh = v(vdda)[0]
let vlogic = v(vddl)[0]
meas tran d_rise trig at=10.0025u targ v(out) val={vlogic/2} rise=1 from=10u
meas tran d_fall trig at=18.0025u targ v(out) val={vlogic/2} fall=1 from=18u
let delay_rise_ns = d_rise * 1e9
let delay_fall_ns = d_fall * 1e9
let delay_ns = delay_rise_ns
if delay_fall_ns > delay_rise_ns
  let delay_ns = delay_fall_ns
end

* en rises with dl 100 mV below the trip: out is high until ref has charged
meas tran d_ready trig v(en) val={vhigh/2} rise=1 targ v(out) val={vlogic/2} fall=last from=5u to=9.9u
let ready_ns = d_ready * 1e9

print delay_ns
print delay_rise_ns
print delay_fall_ns
print ready_ns
.endc

.end
