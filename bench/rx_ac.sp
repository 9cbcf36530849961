rx_ac: receiver gain, peaking and Cherry-Hooper compression from the pad
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/term.sp
.include ../spice/vref_dac.sp
.include ../spice/rx_bias.sp
.include ../spice/rx.sp
.include ../spice/sampler.sp

.param vdd=0.7 res_scale=1.0 cap_scale=1.0 cwire=1.5e-16

Vsupply vdd 0 {vdd}

* dram driver, 40 ohm, open-circuit level at the mean of its swing
Vdram src 0 dc 0.25 ac 1
Rdram src inp 40

* termination at code 8
Vhigh high 0 {vdd}
Rcode3 high t3 1k
Rcode2 0 t2 1k
Rcode1 0 t1 1k
Rcode0 0 t0 1k
Xterm inp t3 t2 t1 t0 vdd 0 term

* vref from the dac, code set in the control block
Vbit5 b5 0 0
Vbit4 b4 0 0
Vbit3 b3 0 0
Vbit2 b2 0 0
Vbit1 b1 0 0
Vbit0 b0 0 0
Rbit5 b5 c5 1k
Rbit4 b4 c4 1k
Rbit3 b3 c3 1k
Rbit2 b2 c2 1k
Rbit1 b1 c1 1k
Rbit0 b0 c0 1k
Xdac c5 c4 c3 c2 c1 c0 inn vdd 0 vref_dac

Vlong long 0 {vdd}
Xbias nbias pbias vdd 0 rx_bias
Xrx inp inn outp outn long nbias pbias vdd 0 rx

* both samplers, clocks held low
Rclk clk 0 1k
Rclkb clkb 0 1k
Xeven outp outn clk even evenb vdd 0 sampler
Xodd outp outn clkb odd oddb vdd 0 sampler

.control
set num_threads=1
option noinit

* dac end points, then the code nearest the pad mean
op
set supply = "$&v(vdd)"
set padmean = "$&v(inp)"
let low = v(inn)
set vreflow = "$&low"
alter vbit5 dc = $supply
alter vbit4 dc = $supply
alter vbit3 dc = $supply
alter vbit2 dc = $supply
alter vbit1 dc = $supply
alter vbit0 dc = $supply
op
let span = v(inn) - $vreflow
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
let pad_mean_mv = 1000*v(inp)
let vref_mv = 1000*v(inn)
let ch_cm_mv = 500*(v(xrx.chp) + v(xrx.chn))
let out_cm_mv = 500*(v(outp) + v(outn))
print pad_mean_mv vref_mv ch_cm_mv out_cm_mv

* drain-source voltage of every tail, then of every other current source, at the pad mean
let tails = vector(11)
let tails[0] = v(vdd) - v(xrx.t1)
let tails[1] = v(vdd) - v(xrx.s10)
let tails[2] = v(vdd) - v(xrx.s2)
let tails[3] = v(vdd) - v(xrx.sa2)
let tails[4] = v(vdd) - v(xrx.sb2)
let tails[5] = v(xrx.s3p)
let tails[6] = v(xrx.s3n)
let tails[7] = v(xrx.s6)
let tails[8] = v(xrx.s7)
let tails[9] = v(xrx.s8)
let tails[10] = v(vdd) - v(xrx.s9)
let tail_vds_min_mv = 1000*vecmin(tails)
echo "tail_vds_min_mv = $&tail_vds_min_mv"
let sources = vector(11)
let sources[0] = v(xrx.x1n)
let sources[1] = v(xrx.x1p)
let sources[2] = v(xrx.y1p)
let sources[3] = v(xrx.y1n)
let sources[4] = v(xrx.k2)
let sources[5] = v(vdd) - v(xrx.chp)
let sources[6] = v(vdd) - v(xrx.chn)
let sources[7] = v(vdd) - v(xrx.x3n)
let sources[8] = v(vdd) - v(xrx.x3p)
let sources[9] = v(vdd) - v(outp)
let sources[10] = v(vdd) - v(outn)
let source_vds_min_mv = 1000*vecmin(sources)
echo "source_vds_min_mv = $&source_vds_min_mv"
set vrefdc = "$&v(inn)"

* cherry-hooper transfer, pad swept around vref
let srcstep = 0.001
let srcstop = 0.7
dc vdram -0.1 $&srcstop $&srcstep
let vin = v(inp) - $vrefdc
let vch = v(xrx.chp) - v(xrx.chn)
let vout = v(outp) - v(outn)
if vin[0] > -0.13
  echo "error: sweep does not reach 125 mV below vref"
  quit 1
end
if vin[length(vin)-1] < 0.13
  echo "error: sweep does not reach 125 mV above vref"
  quit 1
end
meas dc ch_zero find vch when vin=0
meas dc ch_plus find vch when vin=0.125
meas dc ch_minus find vch when vin=-0.125
meas dc ch_up find vch when vin=0.005
meas dc ch_down find vch when vin=-0.005
meas dc out_plus find vout when vin=0.125
meas dc out_minus find vout when vin=-0.125
let ch_gain_small = (ch_up - ch_down)/0.01
if ch_gain_small <= 0
  echo "error: cherry-hooper polarity inverted"
  quit 1
end
let ch_gain_plus = (ch_plus - ch_zero)/0.125
let ch_gain_minus = (ch_zero - ch_minus)/0.125
let comp_plus = 20*log10(ch_gain_small/ch_gain_plus)
let comp_minus = 20*log10(ch_gain_small/ch_gain_minus)
let ch_compression_db = comp_plus
if comp_minus > comp_plus
  let ch_compression_db = comp_minus
end
let ch_gain_db = 20*log10(ch_gain_small)
let out_limited_mv = 1000*(out_plus - out_minus)
echo "ch_gain_db = $&ch_gain_db"
echo "ch_compression_db = $&ch_compression_db"
echo "out_limited_mv = $&out_limited_mv"
set chcompression = "$&ch_compression_db"
set outlimited = "$&out_limited_mv"

* long mode, pad to sampler input
ac dec 100 1e6 2e10
let h = (v(outp) - v(outn))/v(inp)
if real(h[0]) <= 0
  echo "error: output polarity inverted"
  quit 1
end
let hdb = db(h)
let dc_long = hdb[0]
meas ac long_5g find hdb at=5e9
let peak_long_db = long_5g - dc_long
let band = hdb
let index = 0
while frequency[index] < 1e8
  let band[index] = -1000
  let index = index + 1
end
let peak_long_max_db = vecmax(band) - dc_long
let index = 0
let peak_long_ghz = 0
while index < length(band)
  if band[index] = vecmax(band)
    let peak_long_ghz = real(frequency[index])/1e9
  end
  let index = index + 1
end
echo "peak_long_db = $&peak_long_db"
echo "peak_long_max_db = $&peak_long_max_db"
echo "peak_long_ghz = $&peak_long_ghz"
set dclong = "$&dc_long"

* short mode
alter vlong dc=0
ac dec 100 1e6 2e10
let hs = (v(outp) - v(outn))/v(inp)
if real(hs[0]) <= 0
  echo "error: output polarity inverted in short mode"
  quit 1
end
let hsdb = db(hs)
let dc_short = hsdb[0]
meas ac short_5g find hsdb at=5e9
let peak_short_db = short_5g - dc_short
let dc_gain_db = dc_short
if $dclong < dc_short
  let dc_gain_db = $dclong
end
echo "peak_short_db = $&peak_short_db"
echo "dc_gain_db = $&dc_gain_db"

* output noise in long mode over the long-mode DC gain from the pad
alter vlong dc=$supply
noise v(outp,outn) vdram dec 20 1e8 2e10
let rx_noise_out_mv = 1000*onoise_total
let rx_noise_pad_mv = rx_noise_out_mv/10^($dclong/20)
echo "rx_noise_out_mv = $&rx_noise_out_mv"
echo "rx_noise_pad_mv = $&rx_noise_pad_mv"
.endc
.end
