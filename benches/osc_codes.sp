Merrin oscillator biased by the reference, f per code from 4 to 511
.param vdd=3.3 vddd=1.2 code=4
.include ../spice/bgr.spice
.include ../spice/osc.spice

* SUPPLIES
VSUPA vdda 0 {vdd}
VSUPD vddd 0 {vddd}
VGND vss 0 0

* REFERENCE
Xbgr vdda vss vref gbias gbias ibosc ibton ibzls ibzcmp ibpsw merrin_bgr
XDTON ibton ibton vss vss sg13_hv_nmos w=1u l=4u
XDZLS ibzls ibzls vss vss sg13_hv_nmos w=1u l=4u
XDZCMP ibzcmp ibzcmp vss vss sg13_hv_nmos w=1u l=4u
XDPSW ibpsw ibpsw vss vss sg13_hv_nmos w=1u l=4u

* CODE
Vf0 f0_s vss {vddd*(floor(code/1)-2*floor(code/2))}
Vf1 f1_s vss {vddd*(floor(code/2)-2*floor(code/4))}
Vf2 f2_s vss {vddd*(floor(code/4)-2*floor(code/8))}
Vf3 f3_s vss {vddd*(floor(code/8)-2*floor(code/16))}
Vf4 f4_s vss {vddd*(floor(code/16)-2*floor(code/32))}
Vf5 f5_s vss {vddd*(floor(code/32)-2*floor(code/64))}
Vf6 f6_s vss {vddd*(floor(code/64)-2*floor(code/128))}
Vf7 f7_s vss {vddd*(floor(code/128)-2*floor(code/256))}
Vf8 f8_s vss {vddd*(floor(code/256)-2*floor(code/512))}
Rf0 f0_s f0 1k
Rf1 f1_s f1 1k
Rf2 f2_s f2 1k
Rf3 f3_s f3 1k
Rf4 f4_s f4 1k
Rf5 f5_s f5 1k
Rf6 f6_s f6 1k
Rf7 f7_s f7 1k
Rf8 f8_s f8 1k

* OSCILLATOR
XOSC vdda vddd vss vref ibosc f0 f1 f2 f3 f4 f5 f6 f7 f8 clk merrin_osc

* LOADS
* Clock input of the sequencer's flip-flops and the wires of the floor plan
XLN load clk vss vss sg13_lv_nmos w=0.74u l=0.13u
XLP load clk vddd vddd sg13_lv_pmos w=1.12u l=0.13u
XCWC clk vss cparasitic c=10f
XCWR vref vss cparasitic c=20f
XCWI ibosc vss cparasitic c=15f

.ic v(xosc.down)={vddd} v(xosc.up)=0 v(xosc.ramp)=0.3

.control
* One run per code, three whole periods after the first. Steps stop at 20 ns, as in the converter decks, because
* a direction edge takes about 20 ns and a longer step across it fails its Newton solve.
let codes = vector(10)
compose codes values 4 5 6 8 16 32 64 128 256 511
let fpc = vector(10)
let k = 0
while k < 10
  let c = codes[k]
  alterparam code = $&c
  reset
  let t_period = 1/(c*2.5k)
  let t_stop = 4.6*t_period
  let t_max = t_period/400
  if t_max > 20n
    let t_max = 20n
  end
  tran $&t_max $&t_stop 0 $&t_max
  let half = v(vddd)[0]/2
  meas tran pa when v(clk)=$&half rise=2
  meas tran pb when v(clk)=$&half rise=4
  let f_khz = 2/(pb - pa)/1e3
  let fpc[k] = f_khz/c
  print c f_khz
  let k = k + 1
end

* f per code against code 128
let k = 0
while k < 10
  let flat_pct = 100*(fpc[k]/fpc[7] - 1)
  print flat_pct
  let k = k + 1
end
.endc

.end
