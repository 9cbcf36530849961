rx_ac: receiver response at 5 GHz over DC, short and long mode
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/rx.sp
.include ../spice/rx_bias.sp

.param vdd=0.7 res_scale=1.0 cap_scale=1.0 cwire=1.5e-16

Vsupply vdd 0 {vdd}
Vpad inp 0 dc 0.125 ac 1
Vref vref 0 0.125
Rref vref inn 3k
Cref inn 0 200f
Vlong long 0 {vdd}

Xbias nbias pbias vdd 0 rx_bias
Xrx inp inn outp outn long nbias pbias vdd 0 rx

* two sampler input pairs and wire on each output
Cloadp outp 0 6f
Cloadn outn 0 6f

.control
set num_threads=1

* long mode
ac lin 3 1e6 5e9
let long_out = v(outp)-v(outn)
if real(long_out[0]) <= 0
  echo "error: output polarity inverted"
  quit 1
end
let long_gain = db(long_out)
let peak_long = long_gain[2] - long_gain[0]
echo "peak_long_db = $&peak_long"

* short mode
alter vlong dc=0
ac lin 3 1e6 5e9
let short_gain = db(v(outp)-v(outn))
let dc_short = short_gain[0]
let peak_short = short_gain[2] - short_gain[0]

echo "dc_gain_db = $&dc_short"
echo "peak_short_db = $&peak_short"
.endc
.end
