deskew delay against code, largest step and monotonic range
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/delay_deskew.sp
.param vdd=0.7 res_scale=1.0 cap_scale=1.0 cwire=1.5e-16

Vsupply vdd 0 {vdd}

* the MOS gate loads leave internal device nodes without a DC path at ss, -40 C,
* which stalls the operating point; a 1 Tohm shunt on every node settles it
.options rshunt=1e12

* 5 GHz strobe through a quarter-chain sized driver
Vclock source 0 pulse(0 {vdd} 100p 18p 18p 82p 200p)
Nsn source_n source 0 0 nmos_slvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07
Nsp source_n source vdd vdd pmos_slvt nfin=3 adej=4.38e-15 pdej=1.83e-07 asej=4.38e-15 psej=1.83e-07
Ndn in source_n 0 0 nmos_slvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07
Ndp in source_n vdd vdd pmos_slvt nfin=3 adej=4.38e-15 pdej=1.83e-07 asej=4.38e-15 psej=1.83e-07
Cw_source_n source_n 0 {cwire*cap_scale}
Cw_in in 0 {cwire*cap_scale}

.param bit5=0 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
Vcode5 code5 0 {vdd*bit5}
Vcode4 code4 0 {vdd*bit4}
Vcode3 code3 0 {vdd*bit3}
Vcode2 code2 0 {vdd*bit2}
Vcode1 code1 0 {vdd*bit1}
Vcode0 code0 0 {vdd*bit0}

xdut in clk clkb code5 code4 code3 code2 code1 code0 vdd 0 delay_deskew

* sampler, demux and divider clock inputs
Cclk clk 0 {8e-15*cap_scale}
Cclkb clkb 0 {8e-15*cap_scale}

.control
set num_threads=1
let rise = vector(64)
let fall = vector(64)
let skew = vector(64)
let missing = 0
let code = 0
while code < 64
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
  tran 1p 0.65n 0 1p
  let half = v(vdd)[0]/2
  let d_rise = -1
  let d_fall = -1
  let cross = 1
  let cross_fall = 1
  meas tran d_rise trig v(in) val=$&half rise=2 targ v(clk) val=$&half rise=2
  meas tran d_fall trig v(in) val=$&half fall=2 targ v(clk) val=$&half fall=2
  meas tran cross trig v(clk) val=$&half rise=2 targ v(clkb) val=$&half fall=2
  meas tran cross_fall trig v(clk) val=$&half fall=2 targ v(clkb) val=$&half rise=2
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
