sampler testbench: resolution time, kickback, input and clock capacitance
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 res_scale=1.0 cap_scale=1.0 cwire=1.5e-16

.include ../spice/sampler.sp

.param vcm=0.45 vdm=5m rsource=40

Vdd vdd 0 {vdd}
Vss vss 0 0

* clock through two inverters, 5 GHz
Vsquare square 0 pulse(0 {vdd} 92.5p 15p 15p 85p 200p)
Ndrvap clkd square vdd vdd pmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07
Ndrvan clkd square vss vss nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07
Ndrvbp clk clkd vdd vdd pmos_lvt nfin=3 adej=4.38e-15 pdej=1.83e-07 asej=4.38e-15 psej=1.83e-07
Ndrvbn clk clkd vss vss nmos_lvt nfin=3 adej=4.38e-15 pdej=1.83e-07 asej=4.38e-15 psej=1.83e-07
Cw_clk clk 0 {cwire*cap_scale}
Vsense clk clk_pin 0

* input changes sign every cycle while clk is low, the hardest case for hysteresis
Vsrcp srcp 0 pulse({vcm+vdm/2} {vcm-vdm/2} 190p 10p 10p 190p 400p)
Vsrcn srcn 0 pulse({vcm-vdm/2} {vcm+vdm/2} 190p 10p 10p 190p 400p)
Rsrcp srcp inp {rsource*res_scale}
Rsrcn srcn inn {rsource*res_scale}

Xdut inp inn clk_pin q qb vdd vss sampler

* demux data input and wire on q, wire on qb
Cq q 0 {1.5e-15*cap_scale}
Cqb qb 0 {cwire*cap_scale}

* capacitance of one input with the clock held
Vclkhold clkhold 0 0
Vinp_ac inp_ac 0 dc {vcm} ac 1
Vinn_ac inn_ac 0 {vcm}
Xcap inp_ac inn_ac clkhold qh qhb vdd vss sampler

.tran 0.5p 1300p 0 0.5p

.control
set num_threads=1
run
let vsupply = v(vdd)[0]
let half = vsupply/2
let v20 = vsupply*0.2
let v80 = vsupply*0.8

* clk to q for an input of vdm, q rising after 900 ps and falling after 1100 ps
meas tran delay_rise trig v(clk) val=$&half rise=5 targ v(q) val=$&half rise=1 td=850p
meas tran delay_fall trig v(clk) val=$&half rise=6 targ v(q) val=$&half fall=1 td=1050p
meas tran q_high find v(q) at=1000p
meas tran q_low find v(q) at=1200p

* reset of the output and pair drain that fell, from the falling clk edge to 80% of the supply
meas tran reset_time trig v(clk) val=$&half fall=5 targ v(xdut.outm) val=$&v80 rise=1 td=1000p
meas tran reset_drain trig v(clk) val=$&half fall=5 targ v(xdut.xp) val=$&v80 rise=1 td=1000p

* kickback onto the source, the input is static from 800 to 980 ps
let kick_diff = v(inp)-v(inn)-v(srcp)+v(srcn)
let kick_cm = (v(inp)+v(inn)-v(srcp)-v(srcn))/2
meas tran kick_diff_max max kick_diff from=880p to=980p
meas tran kick_diff_min min kick_diff from=880p to=980p
meas tran kick_cm_max max kick_cm from=880p to=980p
meas tran kick_cm_min min kick_cm from=880p to=980p
meas tran kick_diff_end find kick_diff at=980p

* clock pin charge over one rising edge, supply current, clock edge
meas tran charge_rise integ i(Vsense) from=860p to=960p
meas tran supply avg i(Vdd) from=500p to=1300p
meas tran clk_rise trig v(clk) val=$&v20 rise=5 targ v(clk) val=$&v80 rise=5
let cap_clk = charge_rise/vsupply
let power = -supply*vsupply
echo
print cap_clk
print power
set vhigh = "$&vsupply"

* input capacitance with the clock held low, then high
op
ac lin 1 1e9 1e9
let cin_low = imag(i(Vinp_ac))/(-2*pi*1e9)
print cin_low
alter Vclkhold dc = $vhigh
op
ac lin 1 1e9 1e9
let cin_high = imag(i(Vinp_ac))/(-2*pi*1e9)
print cin_high
.endc
.end
