term_rl return loss at code 8 with the receiver on the pad
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/term.sp
.include ../spice/vref_dac.sp
.include ../spice/rx_bias.sp
.include ../spice/rx.sp
.include ../spice/sampler.sp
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

* vref from the dac, code set in the control block
vbit5 b5 0 0
vbit4 b4 0 0
vbit3 b3 0 0
vbit2 b2 0 0
vbit1 b1 0 0
vbit0 b0 0 0
rbit5 b5 v5 1k
rbit4 b4 v4 1k
rbit3 b3 v3 1k
rbit2 b2 v2 1k
rbit1 b1 v1 1k
rbit0 b0 v0 1k
xdac v5 v4 v3 v2 v1 v0 vref vdd 0 vref_dac

* receiver in long mode, loaded by both samplers with their clocks low
vlong long 0 {vdd}
xbias nbias pbias vdd 0 rx_bias
xrx pad vref outp outn long nbias pbias vdd 0 rx
rclk clk 0 1k
rclkb clkb 0 1k
xeven outp outn clk even evenb vdd 0 sampler
xodd outp outn clkb odd oddb vdd 0 sampler

.control
set num_threads=1
option noinit

* dac code nearest the pad mean, from its two end points
op
set supply = "$&v(vdd)"
set padmean = "$&v(pad)"
set vreflow = "$&v(vref)"
foreach bit 5 4 3 2 1 0
  alter vbit$bit dc = $supply
end
op
let span = v(vref) - $vreflow
if span <= 0
  echo "error: vref dac does not move"
  quit 1
end
let rest = floor(63*($padmean - $vreflow)/span + 0.5)
if rest < 0
  let rest = 0
end
if rest > 63
  let rest = 63
end
set vrefcode = "$&rest"
let weight = 32
let bit = 5
while bit >= 0
  if rest >= weight
    alter vbit$&bit dc = $supply
    let rest = rest - weight
  else
    alter vbit$&bit dc = 0
  end
  let weight = weight/2
  let bit = bit - 1
end
op
echo vref code $vrefcode at $&v(vref) V, pad mean $padmean V

* gamma = 2 v(pad) - 1 against the 40 ohm source
ac dec 200 100meg 5g
let gmid = mag(2*v(pad) - 1)
let rlmid = -20*log10(vecmax(gmid))
set rlmid = "$&rlmid"

* idle pad, vref left at the pad mean
alter vdram dc = 0
ac dec 200 100meg 5g
let gidle = mag(2*v(pad) - 1)
let rlidle = -20*log10(vecmax(gidle))

let rlmid = $rlmid
if rlmid lt rlidle
  let rl_min_db = rlmid
else
  let rl_min_db = rlidle
end
echo return loss $&rlmid dB at mid bias, $&rlidle dB idle
print rl_min_db
.endc
.end
