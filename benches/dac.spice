Balcor dac bench: code steps, gain, linearity, settling and supply current

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include build/netlist/dac.spice
.param vsup=3.0
.temp 27
.option method=gear reltol=1e-4
* A 1 TOhm shunt on every node, because at ss with bcs resistors the operating
* point fails without it and the transient starts from ib at -3e15 V.
.option rshunt=1e12

* supplies and reference
vdd vdda 0 {vsup}
vgnd vss 0 0
iib ib 0 1u

* column load and dump at 1.8 V
cload out 0 6p
rload out out_r 300
vmo out_r hold 0
vhold hold 0 1.8
vmd dump dump_h 0
vdump dump_h 0 1.8

xdac out dump bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9
+ bitb0 bitb1 bitb2 bitb3 bitb4 bitb5 bitb6 bitb7 bitb8 bitb9 ib vdda vss dac

* codes 1023 0 1023 1 2 4 ... 512 511 512, one every 3 us
vbit0 bit0 0 pwl(0u 3.3 3u 3.3 3.005u 0 6u 0 6.005u 3.3 12u 3.3 12.005u 0 39u 0 39.005u 3.3 42u 3.3 42.005u 0)
vbitb0 bitb0 0 pwl(0u 0 3u 0 3.005u 3.3 6u 3.3 6.005u 0 12u 0 12.005u 3.3 39u 3.3 39.005u 0 42u 0 42.005u 3.3)
vbit1 bit1 0 pwl(0u 3.3 3u 3.3 3.005u 0 6u 0 6.005u 3.3 9u 3.3 9.005u 0 12u 0 12.005u 3.3 15u 3.3 15.005u 0 39u 0 39.005u 3.3 42u 3.3 42.005u 0)
vbitb1 bitb1 0 pwl(0u 0 3u 0 3.005u 3.3 6u 3.3 6.005u 0 9u 0 9.005u 3.3 12u 3.3 12.005u 0 15u 0 15.005u 3.3 39u 3.3 39.005u 0 42u 0 42.005u 3.3)
vbit2 bit2 0 pwl(0u 3.3 3u 3.3 3.005u 0 6u 0 6.005u 3.3 9u 3.3 9.005u 0 15u 0 15.005u 3.3 18u 3.3 18.005u 0 39u 0 39.005u 3.3 42u 3.3 42.005u 0)
vbitb2 bitb2 0 pwl(0u 0 3u 0 3.005u 3.3 6u 3.3 6.005u 0 9u 0 9.005u 3.3 15u 3.3 15.005u 0 18u 0 18.005u 3.3 39u 3.3 39.005u 0 42u 0 42.005u 3.3)
vbit3 bit3 0 pwl(0u 3.3 3u 3.3 3.005u 0 6u 0 6.005u 3.3 9u 3.3 9.005u 0 18u 0 18.005u 3.3 21u 3.3 21.005u 0 39u 0 39.005u 3.3 42u 3.3 42.005u 0)
vbitb3 bitb3 0 pwl(0u 0 3u 0 3.005u 3.3 6u 3.3 6.005u 0 9u 0 9.005u 3.3 18u 3.3 18.005u 0 21u 0 21.005u 3.3 39u 3.3 39.005u 0 42u 0 42.005u 3.3)
vbit4 bit4 0 pwl(0u 3.3 3u 3.3 3.005u 0 6u 0 6.005u 3.3 9u 3.3 9.005u 0 21u 0 21.005u 3.3 24u 3.3 24.005u 0 39u 0 39.005u 3.3 42u 3.3 42.005u 0)
vbitb4 bitb4 0 pwl(0u 0 3u 0 3.005u 3.3 6u 3.3 6.005u 0 9u 0 9.005u 3.3 21u 3.3 21.005u 0 24u 0 24.005u 3.3 39u 3.3 39.005u 0 42u 0 42.005u 3.3)
vbit5 bit5 0 pwl(0u 3.3 3u 3.3 3.005u 0 6u 0 6.005u 3.3 9u 3.3 9.005u 0 24u 0 24.005u 3.3 27u 3.3 27.005u 0 39u 0 39.005u 3.3 42u 3.3 42.005u 0)
vbitb5 bitb5 0 pwl(0u 0 3u 0 3.005u 3.3 6u 3.3 6.005u 0 9u 0 9.005u 3.3 24u 3.3 24.005u 0 27u 0 27.005u 3.3 39u 3.3 39.005u 0 42u 0 42.005u 3.3)
vbit6 bit6 0 pwl(0u 3.3 3u 3.3 3.005u 0 6u 0 6.005u 3.3 9u 3.3 9.005u 0 27u 0 27.005u 3.3 30u 3.3 30.005u 0 39u 0 39.005u 3.3 42u 3.3 42.005u 0)
vbitb6 bitb6 0 pwl(0u 0 3u 0 3.005u 3.3 6u 3.3 6.005u 0 9u 0 9.005u 3.3 27u 3.3 27.005u 0 30u 0 30.005u 3.3 39u 3.3 39.005u 0 42u 0 42.005u 3.3)
vbit7 bit7 0 pwl(0u 3.3 3u 3.3 3.005u 0 6u 0 6.005u 3.3 9u 3.3 9.005u 0 30u 0 30.005u 3.3 33u 3.3 33.005u 0 39u 0 39.005u 3.3 42u 3.3 42.005u 0)
vbitb7 bitb7 0 pwl(0u 0 3u 0 3.005u 3.3 6u 3.3 6.005u 0 9u 0 9.005u 3.3 30u 3.3 30.005u 0 33u 0 33.005u 3.3 39u 3.3 39.005u 0 42u 0 42.005u 3.3)
vbit8 bit8 0 pwl(0u 3.3 3u 3.3 3.005u 0 6u 0 6.005u 3.3 9u 3.3 9.005u 0 33u 0 33.005u 3.3 36u 3.3 36.005u 0 39u 0 39.005u 3.3 42u 3.3 42.005u 0)
vbitb8 bitb8 0 pwl(0u 0 3u 0 3.005u 3.3 6u 3.3 6.005u 0 9u 0 9.005u 3.3 33u 3.3 33.005u 0 36u 0 36.005u 3.3 39u 3.3 39.005u 0 42u 0 42.005u 3.3)
vbit9 bit9 0 pwl(0u 3.3 3u 3.3 3.005u 0 6u 0 6.005u 3.3 9u 3.3 9.005u 0 36u 0 36.005u 3.3 39u 3.3 39.005u 0 42u 0 42.005u 3.3)
vbitb9 bitb9 0 pwl(0u 0 3u 0 3.005u 3.3 6u 3.3 6.005u 0 9u 0 9.005u 3.3 36u 3.3 36.005u 0 39u 0 39.005u 3.3 42u 3.3 42.005u 0)

.control
tran 5n 45u 0 50n

* settled output current, last 0.5 us of each code
meas tran i_first avg i(vmo) from=2.5u to=3u
meas tran i_0 avg i(vmo) from=5.5u to=6u
meas tran i_1023 avg i(vmo) from=8.5u to=9u
meas tran i_1 avg i(vmo) from=11.5u to=12u
meas tran i_2 avg i(vmo) from=14.5u to=15u
meas tran i_4 avg i(vmo) from=17.5u to=18u
meas tran i_8 avg i(vmo) from=20.5u to=21u
meas tran i_16 avg i(vmo) from=23.5u to=24u
meas tran i_32 avg i(vmo) from=26.5u to=27u
meas tran i_64 avg i(vmo) from=29.5u to=30u
meas tran i_128 avg i(vmo) from=32.5u to=33u
meas tran i_256 avg i(vmo) from=35.5u to=36u
meas tran i_512 avg i(vmo) from=38.5u to=39u
meas tran i_511 avg i(vmo) from=41.5u to=42u
meas tran i_512_again avg i(vmo) from=44.5u to=45u
meas tran i_supply avg i(vdd) from=8.5u to=9u
meas tran i_dump avg i(vmd) from=8.5u to=9u

* output current 1 us after each large step
meas tran s_fall find i(vmo) at=4u
meas tran s_rise find i(vmo) at=7u
meas tran s_carry_down find i(vmo) at=40u
meas tran s_carry_up find i(vmo) at=43u

* gain and linearity against the endpoints
let fs_na = (i_1023 - i_0) * 1e9
let gain_err_pct = (fs_na / 1023 - 1) * 100
let lsb = (i_1023 - i_0) / 1023
let bit0_na = (i_1 - i_0) * 1e9
let bit1_na = (i_2 - i_0) * 1e9
let bit2_na = (i_4 - i_0) * 1e9
let bit3_na = (i_8 - i_0) * 1e9
let bit4_na = (i_16 - i_0) * 1e9
let bit5_na = (i_32 - i_0) * 1e9
let bit6_na = (i_64 - i_0) * 1e9
let bit7_na = (i_128 - i_0) * 1e9
let bit8_na = (i_256 - i_0) * 1e9
let bit9_na = (i_512 - i_0) * 1e9
let inl_all = vector(11)
let inl_all[0] = (i_1 - i_0) / lsb - 1
let inl_all[1] = (i_2 - i_0) / lsb - 2
let inl_all[2] = (i_4 - i_0) / lsb - 4
let inl_all[3] = (i_8 - i_0) / lsb - 8
let inl_all[4] = (i_16 - i_0) / lsb - 16
let inl_all[5] = (i_32 - i_0) / lsb - 32
let inl_all[6] = (i_64 - i_0) / lsb - 64
let inl_all[7] = (i_128 - i_0) / lsb - 128
let inl_all[8] = (i_256 - i_0) / lsb - 256
let inl_all[9] = (i_512 - i_0) / lsb - 512
let inl_all[10] = (i_511 - i_0) / lsb - 511
let inl_lsb = vecmax(abs(inl_all))
let dnl_511_lsb = (i_512_again - i_511) / lsb - 1
let zero_na = i_0 * 1e9
let idd_ua = (-i_supply - i_1023 - i_dump) * 1e6

* worst settling error, in percent of the step
let settle_all = vector(4)
let settle_all[0] = abs(s_fall - i_0) / abs(i_0 - i_first)
let settle_all[1] = abs(s_rise - i_1023) / abs(i_1023 - i_0)
let settle_all[2] = abs(s_carry_down - i_511) / abs(i_511 - i_512)
let settle_all[3] = abs(s_carry_up - i_512_again) / abs(i_512_again - i_511)
let settle_pct = vecmax(settle_all) * 100

print fs_na
print gain_err_pct
print inl_lsb
print dnl_511_lsb
print idd_ua
print zero_na
print settle_pct
print bit0_na
print bit1_na
print bit2_na
print bit3_na
print bit4_na
print bit5_na
print bit6_na
print bit7_na
print bit8_na
print bit9_na

* full scale held with the output from 1.6 V to 2.0 V
dc vhold 1.6 2.0 0.05
let i_out = i(vmo)
let compliance_pct = (vecmax(i_out) - vecmin(i_out)) / i_out[4] * 100
print compliance_pct
.endc

.end
