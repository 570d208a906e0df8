Merrin on-time generator biased by the reference, 1 MHz and 90 kHz
.param vdd=3.3 vddd=1.2 period=1u
.include ../spice/bgr.spice
.include ../spice/ton.spice

* SUPPLIES
VSUPA vdda 0 {vdd}
VSUPD vddd 0 {vddd}
VMEASA vdda vdda_ton 0
VMEASD vddd vddd_ton 0
VGND vss 0 0

* REFERENCE
Xbgr vdda vss vref gbias gbias ibosc ibton ibzls ibzcmp ibpsw merrin_bgr
XDOSC ibosc ibosc vss vss sg13_hv_nmos w=1u l=4u
XDZLS ibzls ibzls vss vss sg13_hv_nmos w=1u l=4u
XDZCMP ibzcmp ibzcmp vss vss sg13_hv_nmos w=1u l=4u
XDPSW ibpsw ibpsw vss vss sg13_hv_nmos w=1u l=4u

* ENABLE
* TON_EN stays high for 640 ns, past the slow corner's on-time, because nothing here ends it on TON_DONE.
VEN ensrc vss pulse(0 {vddd} 1u 0.2n 0.2n 640n {period})
REN ensrc ton_en 1k

* ON-TIME GENERATOR
XTON vdda_ton vddd_ton vss vref ibton ton_en ton_done merrin_ton

* LOADS
* Input of one sg13g2_inv_1 and the wires of the converter's floor plan
XLN loadout ton_done vss vss sg13_lv_nmos w=0.74u l=0.13u
XLP loadout ton_done vddd vddd sg13_lv_pmos w=1.12u l=0.13u
XCWD ton_done vss cparasitic c=8f
XCWE ton_en vss cparasitic c=8f
XCWR vref vss cparasitic c=20f
XCWI ibton vss cparasitic c=15f

.control
* 1 MHZ
tran 0.5n 10u 0 2n
let half = v(vddd)[0]/2
let k = 1
while k <= 9
  meas tran ton trig v(ton_en) val=$&half rise=$&k targ v(ton_done) val=$&half rise=$&k
  let ton_ns = ton*1e9
  print ton_ns
  let k = k + 1
end

* TON_DONE while TON_EN is low, from the operating point on and from 10 ns after each pulse
meas tran idle_first max v(ton_done) from=0 to=0.99u
let idle_max = idle_first
let k = 0
while k < 9
  let from = 1.65u + k*1u
  let to = 1.99u + k*1u
  meas tran idle max v(ton_done) from=$&from to=$&to
  let idle_max = max(idle_max, idle)
  let k = k + 1
end
let fast_idle = idle_max

* 90 KHZ
alterparam period=11.111u
reset
tran 0.5n 36u 0 2n
let half = v(vddd)[0]/2
let k = 1
while k <= 3
  meas tran ton trig v(ton_en) val=$&half rise=$&k targ v(ton_done) val=$&half rise=$&k
  let ton_ns = ton*1e9
  print ton_ns
  let k = k + 1
end

* Comparator delay, from the ramp passing the filtered reference to TON_DONE
meas tran cross when v(xton.ramp)=v(xton.vrefl) rise=2
meas tran done when v(ton_done)=$&half rise=2
let tcmp_ns = (done - cross)*1e9

* Edges into logic, second pulse
let vd = v(vddd)[0]
let high = 0.7*vd
let low = 0.3*vd
meas tran cmp_high when v(xton.cmp)=$&high fall=2
meas tran cmp_low when v(xton.cmp)=$&low fall=2
meas tran done_low when v(ton_done)=$&low rise=2
meas tran done_high when v(ton_done)=$&high rise=2
let cmp_fall_ns = (cmp_low - cmp_high)*1e9
let done_rise_ns = (done_high - done_low)*1e9

meas tran idle1 max v(ton_done) from=1.65u to=12.1u
meas tran idle2 max v(ton_done) from=12.76u to=23.2u
meas tran ia avg i(vmeasa) from=1u to=23.222u
meas tran id avg i(vmeasd) from=1u to=23.222u
let done_idle_mv = max(max(tran1.fast_idle, idle1), idle2)*1e3
let ivdda_na = ia*1e9
let ivddd_na = id*1e9
let power_nw = ivdda_na*v(vdda)[0] + ivddd_na*v(vddd)[0]
print tcmp_ns cmp_fall_ns done_rise_ns done_idle_mv ivdda_na ivddd_na power_nw
.endc

.end
