strobe path delays for the lane's code choice
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/term.sp
.include ../spice/vref_dac.sp
.include ../spice/rx_bias.sp
.include ../spice/rx.sp
.include ../spice/strobe_gate.sp
.include ../spice/delay_quarter.sp
.include ../spice/delay_deskew.sp
.include ../spice/sampler.sp
.include ../spice/strobe_div.sp
.include ../spice/demux4.sp
.param vdd=0.7 res_scale=1.0 cap_scale=1.0 cwire=1.5e-16
.param q2=0 q1=0 q0=0 d5=0 d4=0 d3=0 d2=0 d1=0 d0=0
.param dqs_vref=29

Vsupply vdd 0 {vdd}

* bench DRAM on the DQS pad through 40 ohm: low, four cycles at 5 GHz from 0.9 ns, then low again
Vdram dram 0 pwl(0 0 0.89n 0 0.91n 0.5 0.99n 0.5 1.01n 0 1.09n 0 1.11n 0.5 1.19n 0.5 1.21n 0
+ 1.29n 0 1.31n 0.5 1.39n 0.5 1.41n 0 1.49n 0 1.51n 0.5 1.59n 0.5 1.61n 0)
Rdram dram pad 40

* termination at code 8
Rt3 vdd t3 1k
Rt2 0 t2 1k
Rt1 0 t1 1k
Rt0 0 t0 1k
xterm pad t3 t2 t1 t0 vdd 0 term

* DQS VREF from the DAC at code 29, which the model bench replaces with the code nearest its pad mean
Vv5 b5 0 {vdd*(floor(dqs_vref/32) - 2*floor(dqs_vref/64))}
Vv4 b4 0 {vdd*(floor(dqs_vref/16) - 2*floor(dqs_vref/32))}
Vv3 b3 0 {vdd*(floor(dqs_vref/8) - 2*floor(dqs_vref/16))}
Vv2 b2 0 {vdd*(floor(dqs_vref/4) - 2*floor(dqs_vref/8))}
Vv1 b1 0 {vdd*(floor(dqs_vref/2) - 2*floor(dqs_vref/4))}
Vv0 b0 0 {vdd*(dqs_vref - 2*floor(dqs_vref/2))}
Rv5 b5 v5 1k
Rv4 b4 v4 1k
Rv3 b3 v3 1k
Rv2 b2 v2 1k
Rv1 b1 v1 1k
Rv0 b0 v0 1k
xdac v5 v4 v3 v2 v1 v0 vref vdd 0 vref_dac

* DQS receiver, its mode pin tied high as in the lane
xbias nbias pbias vdd 0 rx_bias
xrx pad vref dqs_p dqs_n vdd nbias pbias vdd 0 rx
Edifference difference 0 dqs_p dqs_n 1

* gate opened from a logic-sized inverter. The receiver starts from zero with everything else and
* takes about 0.6 ns at ss to settle, so the gate opens at 0.7 ns and the strobe starts at 0.9 ns.
* A pulse that the gate passes while the receiver comes up leaves clk well ahead of the last edges
Venable enable_n 0 pwl(0 {vdd} 0.7n {vdd} 0.72n 0)
Nen gate_en enable_n 0 0 nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07
Nep gate_en enable_n vdd vdd pmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07
Cw_gate_en gate_en 0 {cwire*cap_scale}

Vq2 q2 0 {vdd*q2}
Vq1 q1 0 {vdd*q1}
Vq0 q0 0 {vdd*q0}
Vd5 d5 0 {vdd*d5}
Vd4 d4 0 {vdd*d4}
Vd3 d3 0 {vdd*d3}
Vd2 d2 0 {vdd*d2}
Vd1 d1 0 {vdd*d1}
Vd0 d0 0 {vdd*d0}

xgate dqs_p dqs_n gate_en gated open vdd 0 strobe_gate
xquarter gated quarter q2 q1 q0 vdd 0 delay_quarter
xdeskew quarter clk clkb d5 d4 d3 d2 d1 d0 vdd 0 delay_deskew

* next stages on clk, clkb and open, wired as in the lane
xs_even rxp rxn clk even evenb vdd 0 sampler
xs_odd rxp rxn clkb odd oddb vdd 0 sampler
xdiv clk open div2 div4 vdd 0 strobe_div
xdm_even even clk div2 div4 e3 e2 e1 e0 vdd 0 demux4
xdm_odd odd clkb div2 div4 o3 o2 o1 o0 vdd 0 demux4

* the operating point of the loads' balanced latches fails for some codes at ss and ff, -40 C, so
* every run starts from zero with their outputs set, and the gate opens after the power-up
.ic v(even)=0 v(evenb)={vdd} v(odd)=0 v(oddb)={vdd} v(div2)=0 v(div4)=0
.ic v(e3)=0 v(e2)=0 v(e1)=0 v(e0)=0 v(o3)=0 v(o2)=0 v(o1)=0 v(o0)=0

* DQ receiver output held at 0.45 V plus and minus 75 mV through 40 ohm
Vdata_p data_p 0 0.525
Vdata_n data_n 0 0.375
Rdata_p data_p rxp {40*res_scale}
Rdata_n data_n rxn {40*res_scale}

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
Cw_vref vref 0 {cwire*cap_scale}
Cw_dqs_p dqs_p 0 {cwire*cap_scale}
Cw_dqs_n dqs_n 0 {cwire*cap_scale}
Cw_rxp rxp 0 {cwire*cap_scale}
Cw_rxn rxn 0 {cwire*cap_scale}
Cw_clk clk 0 {cwire*cap_scale}
Cw_clkb clkb 0 {cwire*cap_scale}
Cw_gated gated 0 {cwire*cap_scale}
Cw_quarter quarter 0 {cwire*cap_scale}
Cw_open open 0 {cwire*cap_scale}
Cw_even even 0 {cwire*cap_scale}
Cw_evenb evenb 0 {cwire*cap_scale}
Cw_odd odd 0 {cwire*cap_scale}
Cw_oddb oddb 0 {cwire*cap_scale}
Cw_div2 div2 0 {cwire*cap_scale}
Cw_div4 div4 0 {cwire*cap_scale}

.control
set num_threads=1
let problems = 0
let period = 200e-12
let tq = vector(8)
let td = vector(4)
let tqf = vector(8)
let tdf = vector(4)

* q over 0..7 at deskew code 0, then deskew codes 16, 32, 48 and 63 at q = 0; deskew code 0 at
* q = 0 is the first setting, so it is not run again. A bench may run a part of the settings by
* changing the two bounds
let first_setting = 0
let end_setting = 12
let setting = first_setting
while setting < end_setting
  let q = setting
  let code = 0
  if setting > 7
    let q = 0
    let code = 16*(setting - 7)
  end
  if setting = 11
    let code = 63
  end
  let bit = floor(q/4)
  alterparam q2 = $&bit
  let bit = floor(q/2) - 2*floor(q/4)
  alterparam q1 = $&bit
  let bit = q - 2*floor(q/2)
  alterparam q0 = $&bit
  let bit = floor(code/32)
  alterparam d5 = $&bit
  let bit = floor(code/16) - 2*floor(code/32)
  alterparam d4 = $&bit
  let bit = floor(code/8) - 2*floor(code/16)
  alterparam d3 = $&bit
  let bit = floor(code/4) - 2*floor(code/8)
  alterparam d2 = $&bit
  let bit = floor(code/2) - 2*floor(code/4)
  alterparam d1 = $&bit
  let bit = code - 2*floor(code/2)
  alterparam d0 = $&bit

  * a run ends at the first point after the divider has started where the input is low and every
  * even stage is below 50 mV. That is just after the last clk fall, as long as a pulse is wider
  * than two stages and the path is longer than a low phase. A stop on time or a resume would
  * move the edges (a time stop sets a breakpoint), so a run that stopped short of its last edges
  * is run again from zero to the end
  let attempt = 0
  while attempt < 2
    reset
    if attempt = 0
      stop when v(xdiv.run) gt 0.5 when v(difference) lt -0.1 when v(gated) lt 0.05
      + when v(xquarter.stage2) lt 0.05 when v(xquarter.stage4) lt 0.05 when v(xquarter.stage6) lt 0.05
      + when v(xquarter.stage8) lt 0.05 when v(xquarter.stage10) lt 0.05 when v(xquarter.stage12) lt 0.05
      + when v(xquarter.stage14) lt 0.05 when v(quarter) lt 0.05
      + when v(xdeskew.stage2) lt 0.05 when v(xdeskew.stage4) lt 0.05 when v(xdeskew.stage6) lt 0.05
      + when v(xdeskew.restore2) lt 0.05 when v(clk) lt 0.05
    end

    * the last clk fall comes at 2.21 ns with doubled wire loads at ss, q = 7
    tran 1p 2.3n 0 1p uic
    delete all
    let supply = v(vdd)[0]
    let half = supply/2
    let stopped = 0
    if time[length(time) - 1] lt 2.29n
      let stopped = 1
    end
    let missed = 0

    * early pulses can vanish in the lines, so every delay is taken from the last input edge to
    * the last clk edge
    let input_rise = -1
    let input_fall = -1
    meas tran input_rise when v(difference)=0 rise=last
    meas tran input_fall when v(difference)=0 fall=last
    if (input_rise le 0) | (input_fall le 0)
      let missed = missed + 1
      if stopped = 0
        echo "no last input edge at q $&q, code $&code"
      end
    end

    * stage groups, each shorter than one strobe period, so that a step outside 0 to 200 ps
    * shows last edges of two different pulses
    let rise_from = input_rise
    let fall_from = input_fall
    foreach node gated xquarter.stage4 xquarter.stage8 xquarter.stage12 quarter xdeskew.stage4 clk
      let rise_to = -1
      let fall_to = -1
      meas tran rise_to when v($node)=$&half rise=last
      meas tran fall_to when v($node)=$&half fall=last
      let rise_step = rise_to - rise_from
      let fall_step = fall_to - fall_from
      if (rise_step le 0) | (rise_step ge period) | (fall_step le 0) | (fall_step ge period)
        let missed = missed + 1
        if stopped = 0
          echo "last edges at $node do not follow the last input pulse at q $&q, code $&code"
        end
      end
      let rise_from = rise_to
      let fall_from = fall_to
    end
    let delay = rise_from - input_rise
    let falling = fall_from - input_fall
    if delay le 0
      let missed = missed + 1
      if stopped = 0
        echo "no delay measured at q $&q, code $&code"
      end
    end
    if falling le 0
      let missed = missed + 1
      if stopped = 0
        echo "no falling delay measured at q $&q, code $&code"
      end
    end
    if (missed = 0) | (stopped = 0)
      break
    end
    echo "run again to 2.3 ns at q $&q, code $&code: an edge came after the stop"
    destroy all
    let attempt = attempt + 1
  end
  let problems = problems + missed
  if setting < 8
    let tq[q] = delay
    let tqf[q] = falling
  else
    let td[setting - 8] = delay
    let tdf[setting - 8] = falling
  end
  destroy all
  let setting = setting + 1
end

let tq0 = tq[0]
let tq1 = tq[1]
let tq2 = tq[2]
let tq3 = tq[3]
let tq4 = tq[4]
let tq5 = tq[5]
let tq6 = tq[6]
let tq7 = tq[7]
let td0 = tq[0]
let td16 = td[0]
let td32 = td[1]
let td48 = td[2]
let td63 = td[3]
let tqf0 = tqf[0]
let tqf1 = tqf[1]
let tqf2 = tqf[2]
let tqf3 = tqf[3]
let tqf4 = tqf[4]
let tqf5 = tqf[5]
let tqf6 = tqf[6]
let tqf7 = tqf[7]
let tdf0 = tqf[0]
let tdf16 = tdf[0]
let tdf32 = tdf[1]
let tdf48 = tdf[2]
let tdf63 = tdf[3]
print tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7
print td0 td16 td32 td48 td63
print tqf0 tqf1 tqf2 tqf3 tqf4 tqf5 tqf6 tqf7
print tdf0 tdf16 tdf32 tdf48 tdf63
print problems
.endc
.end
