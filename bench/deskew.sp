deskew delay against code, largest step and monotonic range
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/delay_deskew.sp
.include ../spice/sampler.sp
.include ../spice/strobe_div.sp
.include ../spice/demux4.sp
.param vdd=0.7 res_scale=1.0 cap_scale=1.0 cwire=1.5e-16

Vsupply vdd 0 {vdd}

* the operating point of the loads' balanced latches fails for some codes at ss and ff, -40 C,
* so every run starts from zero and the first edge comes 300 ps later, after the power-up

* 5 GHz strobe through a quarter-chain sized driver
Vclock source 0 pulse(0 {vdd} 300p 18p 18p 82p 200p)
Nsn source_n source 0 0 nmos_slvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07
Nsp source_n source vdd vdd pmos_slvt nfin=3 adej=4.38e-15 pdej=1.83e-07 asej=4.38e-15 psej=1.83e-07
Ndn in source_n 0 0 nmos_slvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07
Ndp in source_n vdd vdd pmos_slvt nfin=3 adej=4.38e-15 pdej=1.83e-07 asej=4.38e-15 psej=1.83e-07
Cw_source_n source_n 0 {cwire*cap_scale}
Cw_in in 0 {cwire*cap_scale}

.param vcm=0.45
.param bit5=0 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
Vcode5 code5 0 {vdd*bit5}
Vcode4 code4 0 {vdd*bit4}
Vcode3 code3 0 {vdd*bit3}
Vcode2 code2 0 {vdd*bit2}
Vcode1 code1 0 {vdd*bit1}
Vcode0 code0 0 {vdd*bit0}

xdut in clk clkb code5 code4 code3 code2 code1 code0 vdd 0 delay_deskew

* next stages on clk and clkb, wired as in the lane
xs_even rxp rxn clk even evenb vdd 0 sampler
xs_odd rxp rxn clkb odd oddb vdd 0 sampler
xdiv clk open div2 div4 vdd 0 strobe_div
xdm_even even clk div2 div4 e3 e2 e1 e0 vdd 0 demux4
xdm_odd odd clkb div2 div4 o3 o2 o1 o0 vdd 0 demux4

* receiver output held at a 150 mV differential through 40 ohm, gate open
Vdata_p data_p 0 {vcm + 0.075}
Vdata_n data_n 0 {vcm - 0.075}
Rdata_p data_p rxp {40*res_scale}
Rdata_n data_n rxn {40*res_scale}
Nopn open open_n 0 0 nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07
Nopp open open_n vdd vdd pmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07
Vopen open_n 0 0

* logic flop inputs on the demux outputs, word logic on the divider
Ce3 e3 0 {1e-15*cap_scale}
Ce2 e2 0 {1e-15*cap_scale}
Ce1 e1 0 {1e-15*cap_scale}
Ce0 e0 0 {1e-15*cap_scale}
Co3 o3 0 {1e-15*cap_scale}
Co2 o2 0 {1e-15*cap_scale}
Co1 o1 0 {1e-15*cap_scale}
Co0 o0 0 {1e-15*cap_scale}
Cdiv2 div2 0 {2e-15*cap_scale}
Cdiv4 div4 0 {2e-15*cap_scale}

* wire loads
Cw_rxp rxp 0 {cwire*cap_scale}
Cw_rxn rxn 0 {cwire*cap_scale}
Cw_clk clk 0 {cwire*cap_scale}
Cw_clkb clkb 0 {cwire*cap_scale}
Cw_open open 0 {cwire*cap_scale}
Cw_open_n open_n 0 {cwire*cap_scale}
Cw_even even 0 {cwire*cap_scale}
Cw_evenb evenb 0 {cwire*cap_scale}
Cw_odd odd 0 {cwire*cap_scale}
Cw_oddb oddb 0 {cwire*cap_scale}
Cw_div2 div2 0 {cwire*cap_scale}
Cw_div4 div4 0 {cwire*cap_scale}

.control
set num_threads=1
let rise = vector(64)
let fall = vector(64)
let skew = vector(64)
let missing = 0

* bench/deskew.py runs the codes in parts by changing the two bounds, and takes the
* figures from the measures and code lines, not from the summary below
let first_code = 0
let end_code = 64
let code = first_code
while code < end_code
  let b5 = floor(code/32)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  alterparam bit5 = $&b5
  alterparam bit4 = $&b4
  alterparam bit3 = $&b3
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0
  reset
  tran 1p 0.7n 0 1p uic
  let half = v(vdd)[0]/2
  let d_rise = -1
  let d_fall = -1
  let cross = 1
  let cross_fall = 1
  meas tran d_rise trig v(in) val=$&half rise=1 td=250p targ v(clk) val=$&half rise=1 td=250p
  meas tran d_fall trig v(in) val=$&half fall=1 td=250p targ v(clk) val=$&half fall=1 td=250p
  meas tran cross trig v(clk) val=$&half rise=1 td=250p targ v(clkb) val=$&half fall=1 td=250p
  meas tran cross_fall trig v(clk) val=$&half fall=1 td=250p targ v(clkb) val=$&half rise=1 td=250p
  if d_rise > 0 & d_fall > 0 & abs(cross) < 50e-12 & abs(cross_fall) < 50e-12
    let rise[code] = d_rise
    let fall[code] = d_fall
    let skew[code] = max(abs(cross), abs(cross_fall))
  else
    let missing = missing + 1
  end
  echo "code $&code rise $&d_rise fall $&d_fall skew $&cross $&cross_fall"
  destroy all
  let code = code + 1
end

* steps on both clk edges, range up to the first negative step
let step_max = 0
let monotonic = 1
let top = 0
let code = 1
while code < 64
  let step = max(rise[code] - rise[code - 1], fall[code] - fall[code - 1])
  let drop = min(rise[code] - rise[code - 1], fall[code] - fall[code - 1])
  if step > step_max
    let step_max = step
  end
  if drop < 0
    let monotonic = 0
  end
  if monotonic > 0
    let top = code
  end
  let code = code + 1
end
let range = min(rise[top] - rise[0], fall[top] - fall[0])
let step_max_ps = step_max*1e12
let range_ps = range*1e12
let skew_ps = vecmax(skew)*1e12
echo "codes without a measure: $&missing, top of the monotonic run: $&top, worst clk to clkb skew $&skew_ps ps"
if missing = 0
  print step_max_ps
  print range_ps
end
.endc
.end
