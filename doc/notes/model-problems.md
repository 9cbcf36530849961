# Link model: problems met

## Ringing of the square band edge

The first cut of the model used every response up to the top of the grid (100 GHz) and zero above it. The buffer's impulse response then rang over the whole 40 ns period, so its taps kept 131072 points, and one `figures` run on a test file with 10 dB and 3 dB lines took 43 s. Every response is now rolled off by a raised cosine from 70 to 100 GHz before the inverse transform. The taps shrank to about 4500 points, and the same run takes about 10 s. The roll-off lies far above the receiver's band, but a flat test path still rings by about 1% near its edges, and the tests allow for it.

## Settling of a lossy line

The waveforms first ran until the linear edge response stayed within 0.1% of its final value. On a line whose skin loss still falls below 25 MHz that took 34 ns, so every waveform was 35 ns longer than the data. The waveforms now end 20 UI after the receiver's latency past the last edge, where the slow creep no longer moves a zero crossing.

## VREF codes the eye code refuses

At VREF codes far from the middle of the pad swing, the eye stays open around a level away from zero while the signs agree with the bits on fewer than 90% of UIs, and `measure_eye` refuses the alignment as undecidable. The VREF sweep skips such codes and reports how many it skipped.

## Read requests from the logic bench

The logic bench sends a new DQ sequence with nearly every read (5000 requests gave 4998 new sequences), so the waveform cache does not help it, and one training at tt took 2 min 47 s of CPU. Most of it went into the whole DQ output, computed by FFT and two tanh per point. The DQ receiver now keeps its Cherry-Hooper output and takes the buffer's convolution only at the aperture points of each sample, by direct sums over the taps, and the taps are cut at 1e-10 of their energy (1325 taps at tt) in place of 1e-12. The same training takes 1 min 23 s. The direct sums agree with the whole waveform within 0.1 mV.

## Short-mode training twenty times slower

With the snapshots of the final blocks, one x16 training on the short channel in short mode took 2006 s of CPU against about 50 s in long mode. The short-mode buffer response (rx_out_short over rx_ch_short) has a slow, small tail, and at 1e-10 of its energy the kept taps ended at point 46,021 of the 65,536-point period (1,233 in long mode). The taps are now cut at 1e-7 of their energy, where they end at point 2,061 in short mode and 876 in long mode at tt. The model bench's figures at tt moved by less than 0.1% in long mode, 0.4% on the short channel in short mode and 2.5% on the long channel read in short mode (194.3 against 199.4 mV). Link::read again takes the whole DQ output of a sequence by FFT convolution, which was 10% faster than the direct sums with the shorter taps. The logic bench's fifteen cases now take 148 s of CPU in all (galena-logic cases on the committed snapshots).
