Balancing sink reach and gm about its recentred current, Cb swept 1 V either side
.param vdd=3.3

vdda vdda 0 {vdd}
vgnd vss 0 0
iibias vdda ibias 10u
ribias ibias 0 1g

* bias, with the outputs that front does not take sinking into vdda
xbias ibias vdda ib_a1 ib_gm ib_s vdda vdda vss bias

* The sink's current is read on nc. Mreg's gate sits at vdda and ns at nc's level,
* so neither Mreg nor Msens carries current into nc.
vnc nc 0 1.8
vns ns 0 1.8
vvcol vcol 0 1.8
vncs ncs 0 1.8
vvpre vpre 0 0.4
vgmin gmin 0 0.9
rdl dl vss 100meg
vrego rego 0 {vdd}

* phases: recentring, Reg's gate sampled, Msens parked, A1 and Gm off the column
vref ref 0 {vdd}
vref_b ref_b 0 0
vpre pre 0 0
vpre_b pre_b 0 {vdd}
vcbpre cbpre 0 {vdd}
vcbpre_b cbpre_b 0 0
vreg reg 0 {vdd}
vreg_b reg_b 0 0
vbyp byp 0 0
vbyp_b byp_b 0 {vdd}
vpark park 0 {vdd}
vpark_b park_b 0 0
vsense sense 0 0
vsense_b sense_b 0 {vdd}
vbal bal 0 0
vbal_b bal_b 0 {vdd}
vprog prog 0 0
vprog_b prog_b 0 {vdd}
vtrm trm 0 0
vtrm_b trm_b 0 {vdd}
vgm_c gm_c 0 0
vgm_c_b gm_c_b 0 {vdd}
vgm_m gm_m 0 0
vgm_m_b gm_m_b 0 {vdd}
vgm_f gm_f 0 0
vgm_f_b gm_f_b 0 {vdd}
vupper upper 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0

xdut nc ncs ns gmin dl vcol vpre rego ib_a1 ib_gm ib_s trim0 trim1 trim2 trim3 trim4 trim5 pre pre_b cbpre cbpre_b reg
+ reg_b byp byp_b ref ref_b park park_b sense sense_b bal bal_b prog prog_b trm trm_b gm_c gm_c_b gm_m gm_m_b gm_f gm_f_b
+ upper vdda vss front

* Cb and the held gates are free in the first operating point, then sources hold them
vcbhold cbhold 0 1
rcbhold cbhold xdut.cb 1e15
vkchold kchold 0 1
rkchold kchold xdut.kcg 1e15
vmbhold mbhold 0 1
rmbhold mbhold xdut.mbg 1e15

.control
set num_threads=1
op
let vdd1 = v(vdda)
let cb0 = v(xdut.cb)
let kc0 = v(xdut.kcg)
let mb0 = v(xdut.mbg)
let cb_v = cb0
let kcg_v = kc0
print cb_v kcg_v

* recentring switch open, held gates on sources, Cb swept
alter vkchold dc = $&kc0
alter rkchold = 1
alter vmbhold dc = $&mb0
alter rmbhold = 1
alter vcbpre dc = 0
alter vcbpre_b dc = $&vdd1
alter rcbhold = 1
let low = cb0 - 1
let high = cb0 + 1
dc vcbhold $&low $&high 5m

* the recentred point is the middle of the sweep
let isink = -i(vnc)
let middle = floor(length(isink) / 2)
let centre = isink[middle]
let gm = deriv(isink)
let span = (isink ge centre - 2u) and (isink le centre + 2u)

let recentred_ua = centre * 1e6
let reach_down_ua = (centre - isink[0]) * 1e6
let reach_up_ua = (isink[length(isink) - 1] - centre) * 1e6
let gm_us = vecmax(gm * span) * 1e6
print recentred_ua reach_down_ua reach_up_ua gm_us
.endc
.end
