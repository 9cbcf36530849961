sampler offset: trip point over 20 seeded threshold mismatches
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 res_scale=1.0 cap_scale=1.0 cwire=1.5e-16

.include ../spice/sampler.sp

.param vcm=0.45 rsource=40

Vdd vdd 0 {vdd}
Vss vss 0 0

* clock through two inverters, 5 GHz
Vsquare square 0 pulse(0 {vdd} 92.5p 15p 15p 85p 200p)
Ndrvap clkd square vdd vdd pmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07
Ndrvan clkd square vss vss nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07
Ndrvbp clk clkd vdd vdd pmos_lvt nfin=3 adej=4.38e-15 pdej=1.83e-07 asej=4.38e-15 psej=1.83e-07
Ndrvbn clk clkd vss vss nmos_lvt nfin=3 adej=4.38e-15 pdej=1.83e-07 asej=4.38e-15 psej=1.83e-07
Cw_clk clk 0 {cwire*cap_scale}

* differential ramp up then down, set per pass from the control section
Vsrcp srcp 0 pulse({vcm} {vcm} 0 1n 1n 1n 10n)
Vsrcn srcn 0 pulse({vcm} {vcm} 0 1n 1n 1n 10n)
Rsrcp srcp inp {rsource*res_scale}
Rsrcn srcn inn {rsource*res_scale}

Xdut inp inn clk q qb vdd vss sampler
Cq q 0 {1.5e-15*cap_scale}
Cqb qb 0 {cwire*cap_scale}

.control
set num_threads=1
let vsupply = @vdd[dc]
let half = vsupply/2
let vcm = 0.45
let period = 200p

* sigma of one device is avt over the root of its gate area
let avt = 1.2e-9
let fin_area = 70.5e-9*21e-9
let sigma_fin = avt/sqrt(fin_area)
* every device of the sampler must be listed here, or it runs without mismatch
set devices = ( ntail ninp ninn nlatp nlatn nloadm nloadp nrstm nrstp nrsxp nrsxn nbufmp nbufmn nbufpp nbufpn nqup1 nqup2 nqdn1 nqdn2 nqbup1 nqbup2 nqbdn1 nqbdn2 )
set fin = "[nfin]"
set shift = "[delvtrand]"

* coarse pass 3 mV a cycle from -60 to 60 mV, fine pass 0.25 mV a cycle up and down
let coarse_lo = -60m
let coarse_step = 3m
let coarse_cycles = 40
let fine_step = 0.25m
let fine_cycles = 32
let start = 300p

let seeds = 20
let offset = vector(seeds+2)*0
let hysteresis = vector(seeds+2)*0
let failed = 0

* run 0 has no mismatch, run 1 shifts ninp alone by 10 mV, runs 2 on are the seeds
let run = 0
while run < seeds+2
  setplot const
  destroy all
  if run = 1
    alter @n.xdut.ninp[delvtrand] = 0.01
  end
  if run > 1
    setseed $&run
    foreach dev $devices
      let fins = @n.xdut.$dev$fin
      let dvt = sgauss(0)*sigma_fin/sqrt(fins)
      alter @n.xdut.$dev$shift = $&dvt
    end
  end

  * coarse
  let lo = coarse_lo
  let hi = coarse_lo + coarse_step*coarse_cycles
  let ramp = coarse_cycles*period
  let vplo = vcm + lo/2
  let vphi = vcm + hi/2
  let vnlo = vcm - lo/2
  let vnhi = vcm - hi/2
  alter @vsrcp[pulse] = [ $&vplo $&vphi $&start $&ramp $&ramp 200p 100n ]
  alter @vsrcn[pulse] = [ $&vnlo $&vnhi $&start $&ramp $&ramp 200p 100n ]
  let tstop = start + ramp
  tran 0.5p $&tstop 0 0.5p
  let vdiff = v(inp)-v(inn)
  let edge1 = 1
  let tup = 1
  meas tran edge1 when v(clk)=$&half rise=1
  meas tran tup when v(q)=$&half rise=1 td=$&start
  let edge = edge1 + floor((tup-edge1)/period)*period
  let vup = 1
  meas tran vup find vdiff at=$&edge
  set coarse_up = "$&vup"

  * fine
  setplot const
  let centre = $coarse_up - coarse_step/2
  let lo = centre - fine_step*fine_cycles/2
  let hi = centre + fine_step*fine_cycles/2
  let ramp = fine_cycles*period
  let vplo = vcm + lo/2
  let vphi = vcm + hi/2
  let vnlo = vcm - lo/2
  let vnhi = vcm - hi/2
  alter @vsrcp[pulse] = [ $&vplo $&vphi $&start $&ramp $&ramp 200p 100n ]
  alter @vsrcn[pulse] = [ $&vnlo $&vnhi $&start $&ramp $&ramp 200p 100n ]
  let turn = start + ramp + 200p
  let tstop = turn + ramp
  tran 0.5p $&tstop 0 0.5p
  let vdiff = v(inp)-v(inn)
  let edge1 = 1
  let tup = 1
  let tdown = 1
  meas tran edge1 when v(clk)=$&half rise=1
  meas tran tup when v(q)=$&half rise=1 td=$&start
  meas tran tdown when v(q)=$&half fall=1 td=$&turn
  let edge = edge1 + floor((tup-edge1)/period)*period
  let vup = 1
  meas tran vup find vdiff at=$&edge
  let edge = edge1 + floor((tdown-edge1)/period)*period
  let vdown = 1
  meas tran vdown find vdiff at=$&edge
  set fine_up = "$&vup"
  set fine_down = "$&vdown"

  setplot const
  if $fine_up < lo or $fine_up > hi or $fine_down < lo or $fine_down > hi
    let failed = failed + 1
  end
  let offset[run] = ($fine_up + $fine_down)/2
  let hysteresis[run] = $fine_up - $fine_down
  echo run $&run up $fine_up down $fine_down
  let run = run + 1
end

* statistics over the seeds
setplot const
let seeded = offset[2,seeds+1]
let mean_offset = mean(seeded)
let sigma_offset = sqrt(mean((seeded-mean_offset)^2)*seeds/(seeds-1))
let worst_offset = vecmax(abs(seeded))
let worst_hysteresis = vecmax(abs(hysteresis))
let ninp_shift = offset[1]-offset[0]
echo
print offset
print hysteresis
print ninp_shift mean_offset sigma_offset worst_offset worst_hysteresis failed
if failed > 0
  echo error: a trip point fell outside its ramp
end
echo offset analysis done
.endc
.end
