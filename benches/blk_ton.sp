Merrin ton block bench

.param vdd=3.3 vddd=1.2
.include ../spice/ton.spice
.option method=gear reltol=1e-4

* SUPPLIES
VSUPA vdda 0 {vdd}
VSUPD vddd 0 {vddd}
VGND vss 0 0

* STIMULUS
IBIAS vss ib 50n
VREFSRC refsrc vss 0.5
RREF refsrc vref 100k
VEN ensrc vss pulse(0 {vddd} 1u 2n 2n 600n 11.111u)
REN ensrc ton_en 1k

* ON-TIME BLOCK
XTON vdda vddd vss vref ib ton_en ton_done merrin_ton

* LOAD
* Input of one sg13g2_inv_1
XLN loadout ton_done vss vss sg13_lv_nmos w=0.74u l=0.13u
XLP loadout ton_done vddd vddd sg13_lv_pmos w=1.12u l=0.13u

.tran 1n 46u 0 2n

.control
run
let half = v(vddd)[0]/2
meas tran ton1 trig v(ton_en) val=$&half rise=2 targ v(ton_done) val=$&half rise=2
meas tran ton2 trig v(ton_en) val=$&half rise=3 targ v(ton_done) val=$&half rise=3
meas tran ton3 trig v(ton_en) val=$&half rise=4 targ v(ton_done) val=$&half rise=4
meas tran doneoff trig v(ton_en) val=$&half fall=3 targ v(ton_done) val=$&half fall=3
meas tran ia avg i(vsupa) from=12.111u to=45.444u
meas tran id avg i(vsupd) from=12.111u to=45.444u
let ton_ns = (ton1 + ton2 + ton3)/3*1e9
let ton_spread_ns = (max(max(ton1, ton2), ton3) - min(min(ton1, ton2), ton3))*1e9
let done_fall_ns = doneoff*1e9
let ivdda_na = -ia*1e9
let ivddd_na = -id*1e9
print ton_ns ton_spread_ns done_fall_ns ivdda_na ivddd_na
.endc

.end
