Balcor front static bench: programming reference on rf with the reference switch closed
.param vdd=3.3

vdda vdda 0 {vdd}
vgnd vss 0 0

* bias inputs: each sinks its current from the diode-connected PMOS in front
iib_a1 ib_a1 0 1u
iib_gm ib_gm 0 1u
iib_s ib_s 0 5u

* column side held still, with ncs 50 mV off vcol so that A1 settles at a rail
vvcol vcol 0 1.8
vncs ncs vcol 0.05
vvpre vpre 0 0.4
vgmin gmin 0 0.9
rnc nc vss 100meg
rns ns vss 100meg
rdl dl vss 100meg
vrego rego 0 2.5

* phases: reference sampled, and every gate held (Reg's gate on rego, A1's inputs on
* the column, Cb and Gm's output on the recentring replica)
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
vpark park 0 0
vpark_b park_b 0 {vdd}
vsense sense 0 {vdd}
vsense_b sense_b 0 0
vbal bal 0 {vdd}
vbal_b bal_b 0 0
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

.control
op
let rf_v = v(xdut.rf)
print rf_v
.endc
.end
