# Link model: problems met

## Ringing of the square band edge

The first cut of the model used every response up to the top of the grid (100 GHz) and zero above it. The buffer's impulse response then rang over the whole 40 ns period, so its taps kept 131072 points, and one `figures` run on a test file with 10 dB and 3 dB lines took 43 s. Every response is now rolled off by a raised cosine from 70 to 100 GHz before the inverse transform. The taps of the buffer, then a filter, shrank to about 4500 points, and the same run took about 10 s. The roll-off lies far above the receiver's band, but a flat test path still rings by about 1% near its edges, and the tests allow for it.

## Settling of a lossy line

The waveforms first ran until the linear edge response stayed within 0.1% of its final value. On a line whose skin loss still falls below 25 MHz that took 34 ns, so every waveform was 35 ns longer than the data. The waveforms now end 20 UI after the receiver's latency past the last edge, where the slow creep no longer moves a zero crossing.

## VREF codes the eye code refuses

At VREF codes far from the middle of the pad swing, the eye stays open around a level away from zero while the signs agree with the bits on fewer than 90% of UIs, and `measure_eye` refuses the alignment as undecidable. The VREF sweep skips such codes and reports how many it skipped.

## Read requests from the logic bench

The logic bench sends a new DQ sequence with nearly every read (5000 requests gave 4998 new sequences), so a cache keyed by the whole sequence does not help it. When the buffer was a filter followed by a tanh, one training at tt took 2 min 47 s of CPU, most of it in the whole DQ output by FFT convolution, and cutting the buffer's taps and summing them only at the samplers' aperture points took it to 1 min 23 s.

The buffer now runs as its loop (link model note), integrated by the midpoint rule on the model's step behind the second Cherry-Hooper stage's loop, and no part of the receiver is a convolution. The inverse FFT gives only the edge responses of the channel and the first stage, which are superposed for each sequence, and that of the whole linear chain, which sets the latency. `Link::read` integrates the DQ output only as far as the last sampler aperture reaches, keeps the loops' state every 128 points, and carries a new sequence on from the last state kept before it parts from an earlier run at the same bias (the last 1024 runs are kept).

## Short-mode training twenty times slower

With the buffer still a convolution, one x16 training on the short channel in short mode took 2006 s of CPU against about 50 s in long mode, because the short-mode buffer response had a slow, small tail that kept its taps long. The taps were then cut at 1e-7 of their energy. The loop model has no taps, and its substeps are set by the loop's fastest rate in each mode.

## ngspice's noise total with the zero switch off

With the planted fault long_zero_control (the zero switch Nz's gate held at vss), the model bench's receiver run at tt and ff stopped with "receiver run printed no receiver_noise_total": ngspice printed its onoise_total as -NAN, which the bench's figure reader does not take as a number. The spectrum itself held no NaN. Runs of the same receiver deck by hand at tt (transistors) showed the cause in the total and not in the circuit. With the switch's gate at vss, and with the unpatched receiver in short mode, whose switch is off at zero bias in the same way, the total came out as NaN on 400 and 797 points from 0.1 to 20 GHz and as a number on 40 and 200 points; with the switch replaced by 1 Tohm it was a number on 797 points. ngspice integrates each noise generator separately between grid points, and the off switch's generator is what its integration does not survive on a fine grid. The exact term was not found.

The bench's noise figure was always its own trapezoidal integral of the spectrum (rx_noise_v); ngspice's total was read only to log it beside that. The bench now needs only the spectrum, refuses a spectrum that holds a value that is not a number, and logs ngspice's total when it is one. On the patched copy at tt, `signoff sim signoff/galena.toml model --corner tt` then ran to its end: 15.14 mV rms at the output from the spectrum, model_width 0.389 UI against 0.6 (missed, so the fault moves its row). bench/rx_ac.sp still reads onoise_total for rx_noise_pad_mv in long mode, where the switch is on and the total is a number.
