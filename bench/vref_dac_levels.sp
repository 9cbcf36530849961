vref_dac_levels levels over all 64 codes
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/vref_dac.sp
.param vdd=0.7 res_scale=1.0 cap_scale=1.0 cwire=1.5e-16

vsupply vdd 0 {vdd}

* code bits, each through a driver's output resistance
vbit5 b5 0 0
vbit4 b4 0 0
vbit3 b3 0 0
vbit2 b2 0 0
vbit1 b1 0 0
vbit0 b0 0 0
rbit5 b5 c5 1k
rbit4 b4 c4 1k
rbit3 b3 c3 1k
rbit2 b2 c2 1k
rbit1 b1 c1 1k
rbit0 b0 c0 1k

* receiver input gate
cload vref 0 3f
xdac c5 c4 c3 c2 c1 c0 vref vdd 0 vref_dac

* the plain Newton start fails on every code at tt, ss and ff, so every code goes straight to gmin
* stepping; this halves the run and moves no printed level by more than one unit of its sixth digit
.options noopiter

.control
set num_threads=1

* every op makes a new plot, so the loop state is kept in variables
set code = 0
set previous = 0
set lsbmax = 0
set lsbmin = 1000
while $code < 64
  let rest = $code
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
  let level = v(vref)
  echo level$code = $&level
  if $code = 0
    let supply = v(vdd)
    let idd = -i(vsupply)*1e6
    set supply = "$&supply"
    echo supply current $&idd uA at code 0
    let span_low_mv = level*1000
    print span_low_mv
  else
    let step = (level - $previous)*1000
    if step > $lsbmax
      set lsbmax = "$&step"
    end
    if step < $lsbmin
      set lsbmin = "$&step"
    end
  end
  if $code = 63
    let span_high_mv = level*1000
    print span_high_mv
  end
  set previous = "$&level"
  let next = $code + 1
  set code = "$&next"
end

* a zero or negative step shows up in lsb_min_mv
let lsb_max_mv = $lsbmax
let lsb_min_mv = $lsbmin
print lsb_max_mv lsb_min_mv
.endc
.end
