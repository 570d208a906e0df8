Merrin reference timing copies over the supply range

.param vdd=3.3 vddd=1.2
.include ../spice/bgr.spice
.option method=gear reltol=1e-4

* SUPPLY
VSUP vdda 0 {vdd}
VGND vss 0 0

* BANDGAP
XBGR vdda vss vref bias bias ibosc ibton ibzls ibzcmp ibpsw merrin_bgr

* LOADS
* The two timing copies go into their blocks' receiving diodes.
VOSC ibosc oscload 0
XDOSC oscload oscload vss vss sg13_hv_nmos w=1u l=4u
VTON ibton tonload 0
* The on-time block receives its bias in two stacked diodes, about 1.4 V.
XDTON tonload tonload tonmid vss sg13_hv_nmos w=1u l=4u
XDTONB tonmid tonmid vss vss sg13_hv_nmos w=1u l=4u
XDZLS ibzls ibzls vss vss sg13_hv_nmos w=1u l=4u
XDZCMP ibzcmp ibzcmp vss vss sg13_hv_nmos w=1u l=4u
XDPSW ibpsw ibpsw vss vss sg13_hv_nmos w=1u l=4u
XGREF vss vref vss vss sg13_hv_nmos w=2u l=1u

.control
dc vsup 2.2 3.6 0.05
meas dc osc_a find i(vosc) at=3.3
meas dc ton_a find i(vton) at=3.3
meas dc osc_load_v find v(oscload) at=3.3
meas dc ton_load_v find v(tonload) at=3.3
meas dc vref_v find v(vref) at=3.3
let osc_na = osc_a*1e9
let ton_na = ton_a*1e9
let osc_spread_pct = 100*(vecmax(i(vosc)) - vecmin(i(vosc)))/osc_a
let ton_spread_pct = 100*(vecmax(i(vton)) - vecmin(i(vton)))/ton_a
let vref_spread_pct = 100*(vecmax(v(vref)) - vecmin(v(vref)))/vref_v
print osc_na ton_na osc_load_v ton_load_v osc_spread_pct ton_spread_pct vref_spread_pct
.endc

.end
