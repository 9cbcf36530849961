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
Vsquare square 0 pulse(0 {vdd} 992.5p 15p 15p 85p 200p)
Vwindow window 0 pwl(0 0 950p 0 951p 1 13950p 1 13951p 0)
Bstrobe strobe 0 v=v(square)*v(window)
Bstrobeb strobeb 0 v={vdd}-v(square)*v(window)

* clock drivers, matched
Ndrvap clkd strobe vdd vdd pmos_lvt nfin=4
Ndrvan clkd strobe vss vss nmos_lvt nfin=4
Ndrvbp clk clkd vdd vdd pmos_lvt nfin=12
Ndrvbn clk clkd vss vss nmos_lvt nfin=12
Ndrvcp clkbd strobeb vdd vdd pmos_lvt nfin=4
Ndrvcn clkbd strobeb vss vss nmos_lvt nfin=4
Ndrvdp clkb clkbd vdd vdd pmos_lvt nfin=12
Ndrvdn clkb clkbd vss vss nmos_lvt nfin=12
Cw_clk clk 0 {cwire*cap_scale}
Cw_clkb clkb 0 {cwire*cap_scale}

* clock pin currents
Vsense_se clk clk_se 0
Vsense_sd clk clk_sd 0
Vsense_de clk clk_de 0
Vsense_so clkb clk_so 0
Vsense_do clkb clk_do 0

* gate state, rises and falls while the strobe is low
Vopen opensrc 0 pwl(0 0 500p 0 520p {vdd} 15000p {vdd} 15020p 0)
Nopap openb opensrc vdd vdd pmos_lvt nfin=1
Nopan openb opensrc vss vss nmos_lvt nfin=1
Nopbp open openb vdd vdd pmos_lvt nfin=2
Nopbn open openb vss vss nmos_lvt nfin=2

* receiver output, prbs7 from 40 ohm
Vdatap datap 0 pwl(
+ 0p {vcm-vdm/2} 1540p {vcm-vdm/2} 1560p {vcm+vdm/2} 1640p {vcm+vdm/2} 1660p {vcm-vdm/2} 2140p {vcm-vdm/2}
+ 2160p {vcm+vdm/2} 2340p {vcm+vdm/2} 2360p {vcm-vdm/2} 2740p {vcm-vdm/2} 2760p {vcm+vdm/2} 2840p {vcm+vdm/2}
+ 2860p {vcm-vdm/2} 2940p {vcm-vdm/2} 2960p {vcm+vdm/2} 3040p {vcm+vdm/2} 3060p {vcm-vdm/2} 3340p {vcm-vdm/2}
+ 3360p {vcm+vdm/2} 3740p {vcm+vdm/2} 3760p {vcm-vdm/2} 3940p {vcm-vdm/2} 3960p {vcm+vdm/2} 4040p {vcm+vdm/2}
+ 4060p {vcm-vdm/2} 4340p {vcm-vdm/2} 4360p {vcm+vdm/2} 4440p {vcm+vdm/2} 4460p {vcm-vdm/2} 4540p {vcm-vdm/2}
+ 4560p {vcm+vdm/2} 4740p {vcm+vdm/2} 4760p {vcm-vdm/2} 4940p {vcm-vdm/2} 4960p {vcm+vdm/2} 5240p {vcm+vdm/2}
+ 5260p {vcm-vdm/2} 5340p {vcm-vdm/2} 5360p {vcm+vdm/2} 5440p {vcm+vdm/2} 5460p {vcm-vdm/2} 5540p {vcm-vdm/2}
+ 5560p {vcm+vdm/2} 5640p {vcm+vdm/2} 5660p {vcm-vdm/2} 5840p {vcm-vdm/2} 5860p {vcm+vdm/2} 6340p {vcm+vdm/2}
+ 6360p {vcm-vdm/2} 6440p {vcm-vdm/2} 6460p {vcm+vdm/2} 6540p {vcm+vdm/2} 6560p {vcm-vdm/2} 6940p {vcm-vdm/2}
+ 6960p {vcm+vdm/2} 7240p {vcm+vdm/2} 7260p {vcm-vdm/2} 7540p {vcm-vdm/2} 7560p {vcm+vdm/2} 7640p {vcm+vdm/2}
+ 7660p {vcm-vdm/2} 7840p {vcm-vdm/2} 7860p {vcm+vdm/2} 7940p {vcm+vdm/2} 7960p {vcm-vdm/2} 8140p {vcm-vdm/2}
+ 8160p {vcm+vdm/2} 8340p {vcm+vdm/2} 8360p {vcm-vdm/2} 8440p {vcm-vdm/2} 8460p {vcm+vdm/2} 8640p {vcm+vdm/2}
+ 8660p {vcm-vdm/2} 8740p {vcm-vdm/2} 8760p {vcm+vdm/2} 8840p {vcm+vdm/2} 8860p {vcm-vdm/2} 8940p {vcm-vdm/2}
+ 8960p {vcm+vdm/2} 9140p {vcm+vdm/2} 9160p {vcm-vdm/2} 9240p {vcm-vdm/2} 9260p {vcm+vdm/2} 9640p {vcm+vdm/2}
+ 9660p {vcm-vdm/2} 9740p {vcm-vdm/2} 9760p {vcm+vdm/2} 9940p {vcm+vdm/2} 9960p {vcm-vdm/2} 10240p {vcm-vdm/2}
+ 10260p {vcm+vdm/2} 10440p {vcm+vdm/2} 10460p {vcm-vdm/2} 10540p {vcm-vdm/2} 10560p {vcm+vdm/2} 10640p {vcm+vdm/2}
+ 10660p {vcm-vdm/2} 10840p {vcm-vdm/2} 10860p {vcm+vdm/2} 10940p {vcm+vdm/2} 10960p {vcm-vdm/2} 11040p {vcm-vdm/2}
+ 11060p {vcm+vdm/2} 11340p {vcm+vdm/2} 11360p {vcm-vdm/2} 11440p {vcm-vdm/2} 11460p {vcm+vdm/2} 11740p {vcm+vdm/2}
+ 11760p {vcm-vdm/2} 11940p {vcm-vdm/2} 11960p {vcm+vdm/2} 12140p {vcm+vdm/2} 12160p {vcm-vdm/2} 12340p {vcm-vdm/2}
+ 12360p {vcm+vdm/2} 12440p {vcm+vdm/2} 12460p {vcm-vdm/2} 12540p {vcm-vdm/2} 12560p {vcm+vdm/2} 12640p {vcm+vdm/2}
+ 12660p {vcm-vdm/2} 12740p {vcm-vdm/2} 12760p {vcm+vdm/2} 12840p {vcm+vdm/2} 12860p {vcm-vdm/2} 12940p {vcm-vdm/2}
+ 12960p {vcm+vdm/2} 13640p {vcm+vdm/2} 13660p {vcm-vdm/2}
+ )
Vdatan datan 0 pwl(
+ 0p {vcm+vdm/2} 1540p {vcm+vdm/2} 1560p {vcm-vdm/2} 1640p {vcm-vdm/2} 1660p {vcm+vdm/2} 2140p {vcm+vdm/2}
+ 2160p {vcm-vdm/2} 2340p {vcm-vdm/2} 2360p {vcm+vdm/2} 2740p {vcm+vdm/2} 2760p {vcm-vdm/2} 2840p {vcm-vdm/2}
+ 2860p {vcm+vdm/2} 2940p {vcm+vdm/2} 2960p {vcm-vdm/2} 3040p {vcm-vdm/2} 3060p {vcm+vdm/2} 3340p {vcm+vdm/2}
+ 3360p {vcm-vdm/2} 3740p {vcm-vdm/2} 3760p {vcm+vdm/2} 3940p {vcm+vdm/2} 3960p {vcm-vdm/2} 4040p {vcm-vdm/2}
+ 4060p {vcm+vdm/2} 4340p {vcm+vdm/2} 4360p {vcm-vdm/2} 4440p {vcm-vdm/2} 4460p {vcm+vdm/2} 4540p {vcm+vdm/2}
+ 4560p {vcm-vdm/2} 4740p {vcm-vdm/2} 4760p {vcm+vdm/2} 4940p {vcm+vdm/2} 4960p {vcm-vdm/2} 5240p {vcm-vdm/2}
+ 5260p {vcm+vdm/2} 5340p {vcm+vdm/2} 5360p {vcm-vdm/2} 5440p {vcm-vdm/2} 5460p {vcm+vdm/2} 5540p {vcm+vdm/2}
+ 5560p {vcm-vdm/2} 5640p {vcm-vdm/2} 5660p {vcm+vdm/2} 5840p {vcm+vdm/2} 5860p {vcm-vdm/2} 6340p {vcm-vdm/2}
+ 6360p {vcm+vdm/2} 6440p {vcm+vdm/2} 6460p {vcm-vdm/2} 6540p {vcm-vdm/2} 6560p {vcm+vdm/2} 6940p {vcm+vdm/2}
+ 6960p {vcm-vdm/2} 7240p {vcm-vdm/2} 7260p {vcm+vdm/2} 7540p {vcm+vdm/2} 7560p {vcm-vdm/2} 7640p {vcm-vdm/2}
+ 7660p {vcm+vdm/2} 7840p {vcm+vdm/2} 7860p {vcm-vdm/2} 7940p {vcm-vdm/2} 7960p {vcm+vdm/2} 8140p {vcm+vdm/2}
+ 8160p {vcm-vdm/2} 8340p {vcm-vdm/2} 8360p {vcm+vdm/2} 8440p {vcm+vdm/2} 8460p {vcm-vdm/2} 8640p {vcm-vdm/2}
+ 8660p {vcm+vdm/2} 8740p {vcm+vdm/2} 8760p {vcm-vdm/2} 8840p {vcm-vdm/2} 8860p {vcm+vdm/2} 8940p {vcm+vdm/2}
+ 8960p {vcm-vdm/2} 9140p {vcm-vdm/2} 9160p {vcm+vdm/2} 9240p {vcm+vdm/2} 9260p {vcm-vdm/2} 9640p {vcm-vdm/2}
+ 9660p {vcm+vdm/2} 9740p {vcm+vdm/2} 9760p {vcm-vdm/2} 9940p {vcm-vdm/2} 9960p {vcm+vdm/2} 10240p {vcm+vdm/2}
+ 10260p {vcm-vdm/2} 10440p {vcm-vdm/2} 10460p {vcm+vdm/2} 10540p {vcm+vdm/2} 10560p {vcm-vdm/2} 10640p {vcm-vdm/2}
+ 10660p {vcm+vdm/2} 10840p {vcm+vdm/2} 10860p {vcm-vdm/2} 10940p {vcm-vdm/2} 10960p {vcm+vdm/2} 11040p {vcm+vdm/2}
+ 11060p {vcm-vdm/2} 11340p {vcm-vdm/2} 11360p {vcm+vdm/2} 11440p {vcm+vdm/2} 11460p {vcm-vdm/2} 11740p {vcm-vdm/2}
+ 11760p {vcm+vdm/2} 11940p {vcm+vdm/2} 11960p {vcm-vdm/2} 12140p {vcm-vdm/2} 12160p {vcm+vdm/2} 12340p {vcm+vdm/2}
+ 12360p {vcm-vdm/2} 12440p {vcm-vdm/2} 12460p {vcm+vdm/2} 12540p {vcm+vdm/2} 12560p {vcm-vdm/2} 12640p {vcm-vdm/2}
+ 12660p {vcm+vdm/2} 12740p {vcm+vdm/2} 12760p {vcm-vdm/2} 12840p {vcm-vdm/2} 12860p {vcm+vdm/2} 12940p {vcm+vdm/2}
+ 12960p {vcm-vdm/2} 13640p {vcm-vdm/2} 13660p {vcm+vdm/2}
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

.tran 0.5p 17000p 0 0.5p

* clk pin charge over one rising edge, the 40th cycle
.meas tran charge_sampler integ i(Vsense_se) from=8960p to=9060p
.meas tran charge_div integ i(Vsense_sd) from=8960p to=9060p
.meas tran charge_demux integ i(Vsense_de) from=8960p to=9060p
.meas tran power avg i(Vdd) from=2600p to=12200p
.meas tran clk_rise trig v(clk) val={0.2*vdd} rise=40 targ v(clk) val={0.8*vdd} rise=40

.control
run
let half = v(vdd)[0]/2
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0
let errors = 0
let unread = 0

* bit n of the burst is read 450 ps after its own strobe edge
let n = 0
while n < 128
  let cycle = floor(n/2)
  let odd = n - 2*cycle
  let slot = cycle - 4*floor(cycle/4)
  let tread = 1.0000e-09 + cycle*200e-12 + odd*100e-12 + 450e-12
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
  if val < 0
    let unread = unread + 1
  else
    let got = val > half
    if got ne sent[n]
      let errors = errors + 1
      echo error bit $&n slot $&slot
    end
  end
  let n = n + 1
end

* after the strobe stops and open falls: the postamble sample (idle, 0) sits in slot 0
let thold = 1.6500e-08
let held_errors = 0
meas tran h0 find v(qe0) at=$&thold
meas tran h1 find v(qe1) at=$&thold
meas tran h2 find v(qe2) at=$&thold
meas tran h3 find v(qe3) at=$&thold
meas tran h4 find v(qo0) at=$&thold
meas tran h5 find v(qo1) at=$&thold
meas tran h6 find v(qo2) at=$&thold
meas tran h7 find v(qo3) at=$&thold
compose held values h0 h1 h2 h3 h4 h5 h6 h7
compose expect values 0 sent[122] sent[124] sent[126] 0 sent[123] sent[125] sent[127]
let k = 0
while k < 8
  let got = held[k] > half
  if got ne expect[k]
    let held_errors = held_errors + 1
  end
  let k = k + 1
end

let cap_sampler = charge_sampler/v(vdd)[0]
let cap_div = charge_div/v(vdd)[0]
let cap_demux = charge_demux/v(vdd)[0]
print errors unread held_errors
print cap_sampler cap_div cap_demux power clk_rise
.endc
.end
