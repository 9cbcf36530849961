term_rl return loss at code 8
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/term.sp
.param vdd=0.7 res_scale=1.0 cap_scale=1.0 cwire=1.5e-16

vsupply vdd 0 {vdd}

* code 8 through a driver's output resistance
vhigh high 0 {vdd}
rcode3 high c3 1k
rcode2 0 c2 1k
rcode1 0 c1 1k
rcode0 0 c0 1k

* dram driver, 40 ohm, open-circuit level at the mean of the swing
vdram src 0 dc 0.25 ac 1
rdram src pad 40
xterm pad c3 c2 c1 c0 vdd 0 term

.control
set num_threads=1

* gamma = 2 v(pad) - 1 against the 40 ohm source
ac dec 200 100meg 5g
let gmid = mag(2*v(pad) - 1)
let rlmid = -20*log10(vecmax(gmid))

* idle pad
alter vdram dc = 0
ac dec 200 100meg 5g
let gidle = mag(2*v(pad) - 1)
let rlidle = -20*log10(vecmax(gidle))

* the first sweep's figure is kept in its own plot
let rlmid = ac1.rlmid
if rlmid lt rlidle
  let rl_min_db = rlmid
else
  let rl_min_db = rlidle
end
echo return loss $&rlmid dB at mid bias, $&rlidle dB idle
print rl_min_db
.endc
.end
