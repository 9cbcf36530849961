demux testbench: two samplers, strobe divider and two 1:4 demuxes
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 res_scale=1.0 cap_scale=1.0 cwire=1.5e-16

.include ../spice/sampler.sp
.include ../spice/strobe_div.sp
.include ../spice/demux4.sp

.param vcm=0.45 vdm=5m

Vdd vdd 0 {vdd}
Vss vss 0 0

* strobe, 65 cycles then stopped low
Vsquare square 0 pulse(0 {vdd} 592.5p 15p 15p 85p 200p)
Vwindow window 0 pwl(0 0 550p 0 551p 1 13550p 1 13551p 0)
Bstrobe strobe 0 v=v(square)*v(window)
Bstrobeb strobeb 0 v={vdd}-v(square)*v(window)

* clock drivers, matched
Ndrvap clkd strobe vdd vdd pmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07
Ndrvan clkd strobe vss vss nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07
Ndrvbp clk clkd vdd vdd pmos_lvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07
Ndrvbn clk clkd vss vss nmos_lvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07
Ndrvcp clkbd strobeb vdd vdd pmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07
Ndrvcn clkbd strobeb vss vss nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07
Ndrvdp clkb clkbd vdd vdd pmos_lvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07
Ndrvdn clkb clkbd vss vss nmos_lvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07
Cw_clk clk 0 {cwire*cap_scale}
Cw_clkb clkb 0 {cwire*cap_scale}

* clock pin currents
Vsense_se clk clk_se 0
Vsense_sd clk clk_sd 0
Vsense_de clk clk_de 0
Vsense_so clkb clk_so 0
Vsense_do clkb clk_do 0

* gate state, rises and falls while the strobe is low
Vopen opensrc 0 pwl(0 0 300p 0 320p {vdd} 14000p {vdd} 14020p 0)
Nopap openb opensrc vdd vdd pmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08
Nopan openb opensrc vss vss nmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08
Nopbp open openb vdd vdd pmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07
Nopbn open openb vss vss nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07

* receiver output, prbs7 from 40 ohm
Vdatap datap 0 pwl(
+ 0p {vcm-vdm/2} 1140p {vcm-vdm/2} 1160p {vcm+vdm/2} 1240p {vcm+vdm/2} 1260p {vcm-vdm/2} 1740p {vcm-vdm/2}
+ 1760p {vcm+vdm/2} 1940p {vcm+vdm/2} 1960p {vcm-vdm/2} 2340p {vcm-vdm/2} 2360p {vcm+vdm/2} 2440p {vcm+vdm/2}
+ 2460p {vcm-vdm/2} 2540p {vcm-vdm/2} 2560p {vcm+vdm/2} 2640p {vcm+vdm/2} 2660p {vcm-vdm/2} 2940p {vcm-vdm/2}
+ 2960p {vcm+vdm/2} 3340p {vcm+vdm/2} 3360p {vcm-vdm/2} 3540p {vcm-vdm/2} 3560p {vcm+vdm/2} 3640p {vcm+vdm/2}
+ 3660p {vcm-vdm/2} 3940p {vcm-vdm/2} 3960p {vcm+vdm/2} 4040p {vcm+vdm/2} 4060p {vcm-vdm/2} 4140p {vcm-vdm/2}
+ 4160p {vcm+vdm/2} 4340p {vcm+vdm/2} 4360p {vcm-vdm/2} 4540p {vcm-vdm/2} 4560p {vcm+vdm/2} 4840p {vcm+vdm/2}
+ 4860p {vcm-vdm/2} 4940p {vcm-vdm/2} 4960p {vcm+vdm/2} 5040p {vcm+vdm/2} 5060p {vcm-vdm/2} 5140p {vcm-vdm/2}
+ 5160p {vcm+vdm/2} 5240p {vcm+vdm/2} 5260p {vcm-vdm/2} 5440p {vcm-vdm/2} 5460p {vcm+vdm/2} 5940p {vcm+vdm/2}
+ 5960p {vcm-vdm/2} 6040p {vcm-vdm/2} 6060p {vcm+vdm/2} 6140p {vcm+vdm/2} 6160p {vcm-vdm/2} 6540p {vcm-vdm/2}
+ 6560p {vcm+vdm/2} 6840p {vcm+vdm/2} 6860p {vcm-vdm/2} 7140p {vcm-vdm/2} 7160p {vcm+vdm/2} 7240p {vcm+vdm/2}
+ 7260p {vcm-vdm/2} 7440p {vcm-vdm/2} 7460p {vcm+vdm/2} 7540p {vcm+vdm/2} 7560p {vcm-vdm/2} 7740p {vcm-vdm/2}
+ 7760p {vcm+vdm/2} 7940p {vcm+vdm/2} 7960p {vcm-vdm/2} 8040p {vcm-vdm/2} 8060p {vcm+vdm/2} 8240p {vcm+vdm/2}
+ 8260p {vcm-vdm/2} 8340p {vcm-vdm/2} 8360p {vcm+vdm/2} 8440p {vcm+vdm/2} 8460p {vcm-vdm/2} 8540p {vcm-vdm/2}
+ 8560p {vcm+vdm/2} 8740p {vcm+vdm/2} 8760p {vcm-vdm/2} 8840p {vcm-vdm/2} 8860p {vcm+vdm/2} 9240p {vcm+vdm/2}
+ 9260p {vcm-vdm/2} 9340p {vcm-vdm/2} 9360p {vcm+vdm/2} 9540p {vcm+vdm/2} 9560p {vcm-vdm/2} 9840p {vcm-vdm/2}
+ 9860p {vcm+vdm/2} 10040p {vcm+vdm/2} 10060p {vcm-vdm/2} 10140p {vcm-vdm/2} 10160p {vcm+vdm/2} 10240p {vcm+vdm/2}
+ 10260p {vcm-vdm/2} 10440p {vcm-vdm/2} 10460p {vcm+vdm/2} 10540p {vcm+vdm/2} 10560p {vcm-vdm/2} 10640p {vcm-vdm/2}
+ 10660p {vcm+vdm/2} 10940p {vcm+vdm/2} 10960p {vcm-vdm/2} 11040p {vcm-vdm/2} 11060p {vcm+vdm/2} 11340p {vcm+vdm/2}
+ 11360p {vcm-vdm/2} 11540p {vcm-vdm/2} 11560p {vcm+vdm/2} 11740p {vcm+vdm/2} 11760p {vcm-vdm/2} 11940p {vcm-vdm/2}
+ 11960p {vcm+vdm/2} 12040p {vcm+vdm/2} 12060p {vcm-vdm/2} 12140p {vcm-vdm/2} 12160p {vcm+vdm/2} 12240p {vcm+vdm/2}
+ 12260p {vcm-vdm/2} 12340p {vcm-vdm/2} 12360p {vcm+vdm/2} 12440p {vcm+vdm/2} 12460p {vcm-vdm/2} 12540p {vcm-vdm/2}
+ 12560p {vcm+vdm/2} 13240p {vcm+vdm/2} 13260p {vcm-vdm/2}
+ )
Vdatan datan 0 pwl(
+ 0p {vcm+vdm/2} 1140p {vcm+vdm/2} 1160p {vcm-vdm/2} 1240p {vcm-vdm/2} 1260p {vcm+vdm/2} 1740p {vcm+vdm/2}
+ 1760p {vcm-vdm/2} 1940p {vcm-vdm/2} 1960p {vcm+vdm/2} 2340p {vcm+vdm/2} 2360p {vcm-vdm/2} 2440p {vcm-vdm/2}
+ 2460p {vcm+vdm/2} 2540p {vcm+vdm/2} 2560p {vcm-vdm/2} 2640p {vcm-vdm/2} 2660p {vcm+vdm/2} 2940p {vcm+vdm/2}
+ 2960p {vcm-vdm/2} 3340p {vcm-vdm/2} 3360p {vcm+vdm/2} 3540p {vcm+vdm/2} 3560p {vcm-vdm/2} 3640p {vcm-vdm/2}
+ 3660p {vcm+vdm/2} 3940p {vcm+vdm/2} 3960p {vcm-vdm/2} 4040p {vcm-vdm/2} 4060p {vcm+vdm/2} 4140p {vcm+vdm/2}
+ 4160p {vcm-vdm/2} 4340p {vcm-vdm/2} 4360p {vcm+vdm/2} 4540p {vcm+vdm/2} 4560p {vcm-vdm/2} 4840p {vcm-vdm/2}
+ 4860p {vcm+vdm/2} 4940p {vcm+vdm/2} 4960p {vcm-vdm/2} 5040p {vcm-vdm/2} 5060p {vcm+vdm/2} 5140p {vcm+vdm/2}
+ 5160p {vcm-vdm/2} 5240p {vcm-vdm/2} 5260p {vcm+vdm/2} 5440p {vcm+vdm/2} 5460p {vcm-vdm/2} 5940p {vcm-vdm/2}
+ 5960p {vcm+vdm/2} 6040p {vcm+vdm/2} 6060p {vcm-vdm/2} 6140p {vcm-vdm/2} 6160p {vcm+vdm/2} 6540p {vcm+vdm/2}
+ 6560p {vcm-vdm/2} 6840p {vcm-vdm/2} 6860p {vcm+vdm/2} 7140p {vcm+vdm/2} 7160p {vcm-vdm/2} 7240p {vcm-vdm/2}
+ 7260p {vcm+vdm/2} 7440p {vcm+vdm/2} 7460p {vcm-vdm/2} 7540p {vcm-vdm/2} 7560p {vcm+vdm/2} 7740p {vcm+vdm/2}
+ 7760p {vcm-vdm/2} 7940p {vcm-vdm/2} 7960p {vcm+vdm/2} 8040p {vcm+vdm/2} 8060p {vcm-vdm/2} 8240p {vcm-vdm/2}
+ 8260p {vcm+vdm/2} 8340p {vcm+vdm/2} 8360p {vcm-vdm/2} 8440p {vcm-vdm/2} 8460p {vcm+vdm/2} 8540p {vcm+vdm/2}
+ 8560p {vcm-vdm/2} 8740p {vcm-vdm/2} 8760p {vcm+vdm/2} 8840p {vcm+vdm/2} 8860p {vcm-vdm/2} 9240p {vcm-vdm/2}
+ 9260p {vcm+vdm/2} 9340p {vcm+vdm/2} 9360p {vcm-vdm/2} 9540p {vcm-vdm/2} 9560p {vcm+vdm/2} 9840p {vcm+vdm/2}
+ 9860p {vcm-vdm/2} 10040p {vcm-vdm/2} 10060p {vcm+vdm/2} 10140p {vcm+vdm/2} 10160p {vcm-vdm/2} 10240p {vcm-vdm/2}
+ 10260p {vcm+vdm/2} 10440p {vcm+vdm/2} 10460p {vcm-vdm/2} 10540p {vcm-vdm/2} 10560p {vcm+vdm/2} 10640p {vcm+vdm/2}
+ 10660p {vcm-vdm/2} 10940p {vcm-vdm/2} 10960p {vcm+vdm/2} 11040p {vcm+vdm/2} 11060p {vcm-vdm/2} 11340p {vcm-vdm/2}
+ 11360p {vcm+vdm/2} 11540p {vcm+vdm/2} 11560p {vcm-vdm/2} 11740p {vcm-vdm/2} 11760p {vcm+vdm/2} 11940p {vcm+vdm/2}
+ 11960p {vcm-vdm/2} 12040p {vcm-vdm/2} 12060p {vcm+vdm/2} 12140p {vcm+vdm/2} 12160p {vcm-vdm/2} 12240p {vcm-vdm/2}
+ 12260p {vcm+vdm/2} 12340p {vcm+vdm/2} 12360p {vcm-vdm/2} 12440p {vcm-vdm/2} 12460p {vcm+vdm/2} 12540p {vcm+vdm/2}
+ 12560p {vcm-vdm/2} 13240p {vcm-vdm/2} 13260p {vcm+vdm/2}
+ )
Rdatap datap inp {40*res_scale}
Rdatan datan inn {40*res_scale}

Xeven inp inn clk_se de deb vdd vss sampler
Xodd inp inn clk_so do dob vdd vss sampler
Xdiv clk_sd open div2 div4 vdd vss strobe_div
Xdmxe de clk_de div2 div4 qe3 qe2 qe1 qe0 vdd vss demux4
Xdmxo do clk_do div2 div4 qo3 qo2 qo1 qo0 vdd vss demux4

* loads: logic flop inputs, word logic on the divider
Cqe0 qe0 0 {1e-15*cap_scale}
Cqe1 qe1 0 {1e-15*cap_scale}
Cqe2 qe2 0 {1e-15*cap_scale}
Cqe3 qe3 0 {1e-15*cap_scale}
Cqo0 qo0 0 {1e-15*cap_scale}
Cqo1 qo1 0 {1e-15*cap_scale}
Cqo2 qo2 0 {1e-15*cap_scale}
Cqo3 qo3 0 {1e-15*cap_scale}
Cdiv2 div2 0 {2e-15*cap_scale}
Cdiv4 div4 0 {2e-15*cap_scale}
Cw_de de 0 {cwire*cap_scale}
Cw_do do 0 {cwire*cap_scale}

* the operating point does not converge at ss, -40 C with every latch balanced, so the run starts
* from zero and the circuit powers up before open rises
.tran 1p 15000p 0 1p uic

.control
run
let vsupply = v(vdd)[0]
let half = vsupply/2

* clock pin charge over the 40th rising edge, supply current, edges
let tedge = 8.6000e-09
let tfall = tedge + 100e-12
let tfrom = tedge - 40e-12
let tto = tedge + 60e-12
meas tran charge_sampler integ i(Vsense_se) from=$&tfrom to=$&tto
meas tran charge_div integ i(Vsense_sd) from=$&tfrom to=$&tto
meas tran charge_demux integ i(Vsense_de) from=$&tfrom to=$&tto
let tfrom = tfall - 40e-12
let tto = tfall + 60e-12
meas tran charge_div_fall integ i(Vsense_sd) from=$&tfrom to=$&tto
meas tran supply avg i(Vdd) from=2.2000e-09 to=1.1800e-08
let v20 = vsupply*0.2
let v80 = vsupply*0.8
meas tran clk_rise trig v(clk) val=$&v20 rise=40 targ v(clk) val=$&v80 rise=40
let tfrom = tfall - 20e-12
meas tran div2_delay trig v(clk) val=$&half fall=1 td=$&tfrom targ v(div2) val=$&half cross=1 td=$&tfrom
meas tran div4_delay trig v(clk) val=$&half fall=2 td=$&tfrom targ v(div4) val=$&half cross=1 td=$&tfrom
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0
let errors = 0
let unread = 0

* bit n of the burst is read 150, 450 and 790 ps after its own strobe edge
let n = 0
while n lt 128
  let cycle = floor(n/2)
  let odd = n - 2*cycle
  let slot = cycle - 4*floor(cycle/4)
  compose offsets values 150e-12 450e-12 790e-12
  let r = 0
  while r lt 3
    let tread = 6.0000e-10 + cycle*200e-12 + odd*100e-12 + offsets[r]
    let val = -1
    if odd = 0
      if slot = 0
        meas tran val find v(qe0) at=$&tread
      end
      if slot = 1
        meas tran val find v(qe1) at=$&tread
      end
      if slot = 2
        meas tran val find v(qe2) at=$&tread
      end
      if slot = 3
        meas tran val find v(qe3) at=$&tread
      end
    else
      if slot = 0
        meas tran val find v(qo0) at=$&tread
      end
      if slot = 1
        meas tran val find v(qo1) at=$&tread
      end
      if slot = 2
        meas tran val find v(qo2) at=$&tread
      end
      if slot = 3
        meas tran val find v(qo3) at=$&tread
      end
    end
    if val lt -0.5
      let unread = unread + 1
    else
      let got = val gt half
      if got ne sent[n]
        let errors = errors + 1
        echo error bit $&n slot $&slot read $&r
      end
    end
    let r = r + 1
  end
  let n = n + 1
end

* after the strobe stops and open falls: the postamble sample (idle, 0) sits in slot 0
let thold = 1.4800e-08
let held_errors = 0
compose expect values 0 sent[122] sent[124] sent[126] 0 sent[123] sent[125] sent[127]
let k = 0
while k lt 8
  let val = -1
  if k = 0
    meas tran val find v(qe0) at=$&thold
  end
  if k = 1
    meas tran val find v(qe1) at=$&thold
  end
  if k = 2
    meas tran val find v(qe2) at=$&thold
  end
  if k = 3
    meas tran val find v(qe3) at=$&thold
  end
  if k = 4
    meas tran val find v(qo0) at=$&thold
  end
  if k = 5
    meas tran val find v(qo1) at=$&thold
  end
  if k = 6
    meas tran val find v(qo2) at=$&thold
  end
  if k = 7
    meas tran val find v(qo3) at=$&thold
  end
  if val lt -0.5
    let held_errors = held_errors + 1
  else
    let got = val gt half
    if got ne expect[k]
      let held_errors = held_errors + 1
      echo held error output $&k
    end
  end
  let k = k + 1
end

let cap_sampler = charge_sampler/vsupply
let cap_div = charge_div/vsupply
let cap_div_fall = -charge_div_fall/vsupply
let cap_demux = charge_demux/vsupply
let power = -supply*vsupply
echo
print errors
print unread
print held_errors
print cap_sampler
print cap_div
print cap_div_fall
print cap_demux
print power
.endc
.end
