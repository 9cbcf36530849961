Design review
=============

The plan was read against the specification before any circuit was drawn, by hand calculation
and without simulation. Each finding below is a case that breaks the plan, with the fix that the
design now carries and the test or run that covers it. A finding whose covering test does not
exist yet says so, and its part stands in signoff/pending until it does.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Fast corner, long channel. The strobe's mean at the pad follows the termination down to
       115 mV while a supply-ratiometric VREF rises to 131 mV, and a 24 mV receiver offset adds
       to it. The 40 mV error moves each strobe edge about 34 ps in opposite directions, so the
       even and odd sampling points sit 68 ps apart in a 60 ps eye and the VREF search finds no
       window.
     - serious
     - Training starts with strobe centring: the DQS VREF code is swept both ways to where words
       stop arriving and the midpoint is kept.
     - Logic case strobe_offset (model, tt, 40 mV on the strobe): training ends with no flag
       and the reads after it give every word without error. ff_train_long_long trains the long
       channel at ff (model, ff snapshot) without the added offset, and the lane runs at ff in CI
       with codes trained on the model. No case puts the 40 mV offset at the fast corner.
   * - DR2
     - One DQS VREF code moves the even-odd difference by 3.4 to 3.8 ps, wider than the old
       stop band of one deskew step, and the trim had no bound, so it could oscillate.
     - serious
     - A bounded sweep of a few codes keeps the code with the smallest difference and raises a
       flag above 4 ps.
     - Logic case duty_trim (model, tt, 3.5 ps of duty error, between codes): the kept residual
       is the smallest of the fine table, at least three codes resolve, and trim_residual is
       set exactly when the residual exceeds TRIM_LIMIT. duty_trim_large (8 ps) requires a
       trimmed DQS VREF, no flag and at most 4 ps left at the samplers. At ff the same case
       fails with no flag raised (ff_duty_trim_large, a listed miss, pending row ff_duty_trim).
   * - DR3
     - At the fast corner a quarter-UI step is about 17 ps, so four settings leave a 50 ps gap,
       and the fixed strobe delay spreads by about 54 ps over corners.
     - serious
     - delay_quarter has q[2:0] (eight settings, over one UI at every corner) and the deskew
       covers half the largest step plus 10 ps of skew either way.
     - bench/strobe_tb.sp prints the eight settings' delays, and bench deskew in sign-off holds
       the step at ss and the range at ff. The lane runs at every corner.
   * - DR4
     - With a fixed strobe delay near 90 ps the rising edge samples bit 1 at one corner and bit
       2 at another, and the self-synchronising checker accepts every rotation of the word.
     - serious
     - A word-alignment step with the DRAM's read-calibration burst sets a bit slip of 0 to 15
       in rd_deser.
     - Logic case data_late (model, tt, DQ 100 ps late): training ends with no flag, and the
       reads after it give every word in order and equal to those sent. The lane's bit recovery
       finds and prints the offset of the received run (first_bit).
   * - DR5
     - A BL16 burst is two periods of the word clock, so the last group of four bits is never
       retimed once the gate closes.
     - serious
     - demux4 stores each bit within the strobe cycle that sampled it, and the bench DRAM stops
       DQS after a postamble of one cycle.
     - The lane bench reads the last bits of the last burst after DQS has stopped and counts
       them in lane.bits. The postamble's own samples overwrite both q0 outputs, so the last q0
       pair must be taken within its window (pending row demux_postamble_q0).
   * - DR6
     - One self-synchronising checker repeats an error at bit m at m+6 and m+7, so each phase's
       errors leak into the other's count and the duty trim sees nothing.
     - serious
     - Separate checkers on the even and odd streams of each bit, which works because every
       second bit of PRBS7 is PRBS7 again.
     - Logic case prbs_checker (model, tt): a bit flipped in the even stream counts three even
       errors and no odd one, and likewise for the odd stream. duty_trim and duty_trim_large
       (3.5 and 8 ps of duty error) trim on the two phases' windows.
   * - DR7
     - The all-zero sequence satisfies the PRBS7 recurrence, so DAC codes above the pad's high
       level and an undriven DQ pass.
     - serious
     - A dwell also fails when its words hold too small a share of ones.
     - Logic case dq_absent (model, tt, DQ held low): training ends with vref_no_window, and
       the reads after it give no error and no ones, so only the ones count fails them.
       vref_out_of_range (DQ 300 mV off) ends with the no-window flags of steps 1, 2 and 4, and
       ff_train_long_long trains the long channel at ff with no flag (model, ff snapshot).
   * - DR8
     - Codes trained on sixteen seeded model bits carry skews and offsets that the one-bit
       transistor lane does not have.
     - serious
     - The model bit whose codes go to the lane carries exactly the lane's own impairments.
     - The lane takes every code from training on the model, where its own bit carries no
       seeded impairment, and prints them beside the block-run codes. It does not print how far
       its codes sit from its own eye centre.
   * - DR9
     - A pad-to-sampler gain of 4 carried by the Cherry-Hooper stages clips them at about 37 mV
       at the pad, so the long-mode zero acts on a clipped signal and the model credits an eye
       that the transistors cannot show.
     - serious
     - The Cherry-Hooper stages stay linear with a gain near 1.5, and the output buffer carries
       a gain near 3 with the zero and the limiting.
     - bench/rx_ac.sp (peaking in both modes and DC gain). The agreement rows agree_height and
       agree_width hold the model to the transistor lane within 20% at every corner (the
       largest error is 19.2%, on height at ss, TL1). Bench offset (schematic) misses its row
       on the receiver's own offset (OF1) and stands in signoff/pending as offset.
   * - DR10
     - ``open`` reaches the divider 70 to 290 ps ahead of its delayed clock, so for some codes
       the reset is released inside the flops' recovery window.
     - minor
     - strobe_div resynchronises ``open`` on the delayed strobe.
     - The lane at every corner, with the bits compared in order.
   * - DR11
     - A 7 mV residual threshold at 2 mV/ps costs 7 ps of eye width that the timing budget left
       out.
     - minor
     - A budget line for the residual threshold and the bounded trim. The margin left is 27 ps.
     - The model's margin row (margin, a stretch row, model estimate) takes the sampler
       aperture, 4 ps of duty error after trim and 6 ps of deskew quantisation and training
       error off the bathtub width, with the sampler offset as the decision threshold. It gives
       -0.179, -0.245 and -0.070 UI at tt, ss and ff against 0.2 (bench model) and stands in
       signoff/pending as rx_noise.
   * - DR12
     - A time-out counter that never expires would hang the strobe-absent case until the
       bench's own limit, and a fault in the routed block would rerun the flow.
     - minor
     - Each logic case has its own cycle bound, and the layout fault damages the routed
       database that make builds.
     - The faults check of sign-off, with every [[fault]] entry caught in the clean-clone CI
       run of commit 3401bc5. deskew_timeout, a dwell time-out that never expires, fails
       logic_failures through the cases' own cycle bounds. routed_db moves a register onto
       another in the routed database that the flow left and fails flow_violations without a
       second flow run.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - One isolated BL16 read at typical. The strobe path is at least 90 ps, so the first eye
       centre it reaches is at 150 ps and the word spans strobe cycles 1 to 9 of the ten sent.
       Counted from either end, one group of four falls outside the divider's two word periods,
       and at the slow corner training may pick a delay where no strobe edge samples bit 0.
       Back-to-back PRBS training and the lane run never need a burst's end bits.
     - serious
     - Framing is defined per burst: the divider's start phase, a half-word reset on ``open``,
       and a FIFO write by the postamble edge. Training is restricted to delays that the
       preamble covers.
     - Seen at typical in the first lane run, whose codes put the strobe 350 ps behind the data:
       bit 0 had no strobe edge and only 127 bits were compared. The read preamble now toggles
       for four cycles and the lag is bounded at 4.5 UI (RL4), so the last two toggling cycles
       give bit 0 its edge. Training put the lag at 444.6 ps in the lane at ss, 5.4 ps inside
       (transistors, codes trained on the model), and a goal in signoff/galena.toml holds all
       128 bits. Logic cases single_read (tt) and ss_isolated_late (ss, DQ 15 ps late) each
       require one isolated read to give all sixteen bits on every bit (model). The last word
       of a burst is written on the divider reset's div4 edge after the postamble rather than
       by the postamble edge (pending row demux_postamble_q0).
   * - RV2
     - Fast corner. A 50 ps deskew range inside a 70 ps usable eye finds only one eye edge, so
       step 2 keeps a point 14 ps off centre, and a centred bit whose even and odd edges are
       12 ps apart passes at every code, so step 3 sees no difference and never flags.
     - serious
     - The sweep must find both eye edges, by sweeping quarter-UI and deskew codes together or
       by a deskew range wider than the eye. A window that touches the end of a sweep is
       unresolved and never taken as centred.
     - Logic case ff_train_long_long (x16 training on the model with the ff block-run
       snapshot) passes: training ends with no flag, and every bit reads without error with its
       codes moved by 3 deskew or 2 VREF codes either way. ff_duty_trim_large (8 ps of duty
       error injected at ff) fails: the kept DQS VREF codes leave -4.41 and -4.66 ps of duty
       error at the samplers against the 4 ps trim limit, and the logic raises no flag. It is a
       listed miss of the logic bench and stands in signoff/pending as ff_duty_trim.
   * - RV3
     - Each demux output changes in the strobe cycle that sampled its bit, so the eight outputs
       belong to one group for only about 100 ps of each 800 ps word period. A capture on one
       div4 edge that comes 100 ps late mixes two groups.
     - serious
     - The lane's bit recovery reads each slot in the middle of its own hold window. rd_deser
       must capture slots 0-1 and 2-3 on opposite div4 edges, and the flow must constrain its
       inputs with each demux output's earliest and latest change against div4, measured at
       every corner.
     - The lane bench's bit recovery, with the slot rule of demux4. rd_deser takes slots 2 and
       3 on the rising edge of div4 and reads slots 0 and 1 on the falling edge.
       flow/demux_io.sdc gives each demux output's earliest and latest change after its div4
       edge, from bench demux_timing at every corner and temperature end (schematic), and the
       flow bench's rows flow_setup and flow_hold time those inputs at the flow's slow and fast
       corners.
   * - RV4
     - Two reads issued two controller clocks apart leave DQS quiet for 1.2 ns, but gate_en
       cannot be low for less than 1.6 ns. Dropping it cuts off a postamble or preamble, and
       holding it leaves the divider counting ten cycles between burst starts, so the second
       word is framed four bits off its trained slip.
     - serious
     - Each burst's framing ends from a count of strobe cycles and is re-armed while DQS is low,
       independently of gate_en's clock grid.
     - Logic case close_reads (model, tt, after train_long_long): reads one clock apart and
       then two clocks apart give four words on every bit, equal to those sent. rl_gate merges
       the gate windows of reads two clocks apart or closer and re-arms the framing half a
       cycle after the gate closes, and every logic case checks that slip_code, rearm and the
       reset move only while div4 stands still.

Review of the first landed lane
-------------------------------

The landed netlists, benches and logs were read, and the receiver and sampler were simulated
alone at single corners. Each finding below is fixed at its cause, and the run named in the last
column shows the fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RL1
     - ss, 125 C, 0.665 V. The Cherry-Hooper levels were the difference of the pbias tails and
       the nbias sinks, so the second transimpedance tail sat in triode with 50 mV across it.
       The gain from pad to the Cherry-Hooper output was 1.06 and fell to 0.5 at 125 mV from
       VREF, and the receiver's DC gain ran from 6.0 dB (ss, 125 C) to 19.9 dB (ff, -40 C).
     - serious
     - Every sink or source that carries a transadmittance stage's current is ratioed to that
       stage's tail, and local common-mode loops hold each stage's output level. The current
       sources run at about 2.5 uA a fin so that they keep their saturation at 125 C, and
       rx_bias runs its constant-gm core in weak inversion, which holds gm R within 1.56 to
       1.75 over the corners.
     - rx_ac rows rx_dc_gain (12.96 dB worst, ss, 125 C, against 12) and rx_ch_compression
       (0.88 dB worst, ff, 125 C, against 1) at every corner and both temperature ends
       (schematic). The smallest tail drain-source voltage is 121 mV (ss, -40 C).
   * - RL2
     - The long-mode zero was a switched capacitor on the sources of an extra transadmittance
       pair. The long-mode peak lay at 8.4 GHz at ff, -40 C and at 4.7 GHz at ss, 125 C, and
       rx_ac sampled three frequencies, so nothing showed where it peaked.
     - serious
     - The buffer's feedback resistor is a 2.5 k plus 2.5 k T network, and ``long`` closes one
       NMOS (Nz) that joins 45 fF from each T midpoint, so the zero is in the buffer's own
       negative feedback. rx_ac sweeps 0.1 to 20 GHz logarithmically and prints the peak's
       frequency and height.
     - rx_ac at every corner and both temperature ends (schematic): peaking_long 5.23 dB worst
       (ff, 125 C), peaking_short 0.86 dB worst (ss, -40 C), and rx_peak_frequency from 3.99
       GHz (ss, 125 C) to 6.47 GHz (ff, -40 C). The row misses its 4 GHz floor by 0.01 GHz at
       ss, 125 C and stands in signoff/pending. The T network's R and C both follow the 15%
       passive spread, so the peak moves by a ratio of 1.622 (6.47 GHz at ff, -40 C over 3.99
       GHz at ss, 125 C) against the window's 1.625 (6.5 over 4 GHz).
   * - RL3
     - 16-fin sampler input pairs gave about 14 mV sigma at the sampler input, so with a
       receiver gain of 2 at ss, 125 C the worst of 20 seeds after VREF training came near
       13 mV at the pad.
     - serious
     - 80-fin input pair, 24-fin regenerative NMOS pair and 40-fin tail. The receiver's DC gain
       is now at least 12 dB at every corner and temperature end.
     - bench/sampler_offset.sp over 20 fixed seeds (schematic): 5.70 mV sigma at tt, 5.99 mV
       at ss, 125 C, 5.63 mV at ss, -40 C and 5.56 mV at ff, -40 C at the sampler input, about
       2.3 mV at the pad by the plan's budget. Bench offset (receiver and both samplers, VREF
       trained per seed, 20 seeds at every corner and both temperature ends, schematic) gives
       48.5 to 86.7 mV against 12 in the CI run of commit 460699a, set by the receiver's own
       offset (OF1), and stands in signoff/pending as offset.
   * - RL4
     - ss, an isolated BL16 read with DQ 15 ps late. The fixed strobe delay left only the
       250 ps centre reachable with one toggling preamble cycle, with 10 ps to spare.
     - serious
     - The bench DRAM's read preamble is a static low part and then four toggling strobe
       cycles, stated in the datasheet's interface table. The lane's trained lags are 339, 436
       and 248 ps at tt, ss and ff. A rule in the sequencer that bounds the sweeps to a lag of
       4.5 UI was not checked by reading the RTL. A first fix with two toggling cycles failed on transistors at ss, because
       the first pulses after a long idle do not pass the strobe gate (lane bring-up note). The
       fixed strobe delay itself rose to 253 ps at ss with the junction areas and was not cut.
     - The logic case ss_isolated_late (model, ss parameters, DQ 15 ps late) delivers all
       sixteen bits, and the lane at every corner counts every one of the 128 data bits. The
       fixed delay stands in signoff/pending as strobe_fixed_delay.
   * - RL5
     - The lane's eye window started eight UIs after the first bit and dropped the period's only
       run of six zeros and its lone one after the idle preamble.
     - serious
     - The eye is measured from the first data bit, with the idle bits before it in the sent
       sequence, at the receiver output on transistors and in the model alike.
     - lane rows eye_height and eye_width at every corner, and the model's eye for the same
       wire sequence (agree_height, agree_width).
   * - RL6
     - Only term and vref_dac gave their devices junction areas, so the other blocks ran
       with the model's default of none.
     - serious
     - Every device of every block, and the bench drivers, carry adej and asej of 1.46e-15 m2
       and pdej and psej of 61 nm per fin. The delay line generator adds them. The deskew line
       then missed its step row (10.44 ps at ss, 125 C) and was retuned (strobe deskew note).
     - deskew rows at ss and ff, both temperature ends (schematic): largest step 4.77 ps
       (ss, 125 C), monotonic range 67.8 ps (ff, -40 C). No transistor line in spice/ lacks
       the areas.
   * - RL7
     - Minor findings: the deskew's MSB step was 5.39 ps at ff, 125 C; rx_ac drove the pad from
       an ideal 125 mV source; the lane's block-run codes assumed equal DQ and DQS receiver
       delays and gave DQS the DQ VREF code; rx_ac and deskew loaded their block with ideal
       capacitors.
     - minor
     - The mid-scale deskew step is 1.99 ps at ff, 125 C. rx_ac drives the pad through 40 ohm
       into the termination at code 8 at each corner's own pad mean, with VREF from the DAC.
       The lane takes every code, the DQS VREF among them, from training on the model. rx_ac
       loads the receiver with the two samplers, and deskew and strobe_delays load the line
       with the samplers, divider and demux clock pins.
     - rx_ac and deskew in sign-off; the lane prints the trained codes beside the block-run
       ones.
   * - RN1
     - Found in the model bench's runs. The receiver's output noise is 67.2 mV rms at tt (0.1 to
       20 GHz, model bench), about 8 mV rms referred to the pad, mostly from the second transadmittance
       stage's current sinks and tails, which run in weak inversion for headroom. The
       statistical eye's margin at 1e-12 is negative at tt and ss.
     - serious
     - Not fixed in this revision (receiver noise note).
     - The model's margin row (a stretch row) prints the effect at every corner. The item
       stands in signoff/pending as rx_noise.

Changes after the first trained lanes
-------------------------------------

These faults were found in the lane, model and logic runs with trained codes. Each changes the
plan, so each is kept here with its failing case like a review finding.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - TL1
     - Lane at ss, trained codes. The model's eye was 49.3% higher than the transistors' (and
       27% and 28% wider at tt and ff). The lone one after the idle preamble reached 0.28 V at
       the model's output and 0.16 V on transistors. The buffer's transimpedance pair limits
       inside its own feedback, so during a run the loop is open and its input node x3 sits
       about 120 mV from balance, and the next transition starts late. The model had a linear
       buffer response and a tanh after it, with no such memory.
     - serious
     - The model runs the buffer and the second Cherry-Hooper stage as their loops:
       transadmittance, loop input node, the feedback network (with the buffer's switched
       capacitor), the pair with its gate-drain coupling and the output node, with static parts
       from the receiver's DC sweep and time constants fitted to its AC runs, the inner nodes now
       probed, and the lane's neighbour patterns as far-end crosstalk at the pad (model buffer
       loop note, six models run).
     - Lane at every corner (transistors against model): agree_height and agree_width, at
       most 19.2% (height at ss) and 1.4% (width).
   * - TL2
     - Logic case train_long_short (long channel read in short mode). Both receivers took the
       byte's mode, and an unpeaked strobe after a long idle toggles about a baseline that is
       still rising. Its first gated cycles carried a quarter UI of duty error, training ended
       with align_fail and every bit then had errors.
     - serious
     - The DQS receiver's mode pin is tied to long in lane_top, so the strobe always peaks; the
       DQ receiver keeps the byte's mode. The model's strobe runs in long mode likewise.
     - Logic cases train_long_short and train_short_short (model). Bench lane_short runs the
       short channel on transistors with the DQ receiver in short mode and the strobe in long
       mode, and reads all 128 bits without error at every corner (row short_errors, a stretch
       row).
   * - TL3
     - Logic bench. The bench DRAM sent bit 0 400 ps after the gate opened on the DRAM's own
       time axis, so at the strobe gate, with about 4 UI of flight, the gate opened on the edge
       of the first toggling cycle. Which preamble cycle it caught depended on a few ps of the
       receiver's latency, and a model with a later first edge misframed every burst.
     - serious
     - The bench launches bit 0 so that its strobe edge reaches the gate 450 ps after gate_en
       rises, half a UI into the low phase before the third toggling cycle, taking the model's
       strobe latency off the launch. The logic has no read-gate training, so the round trip
       must be known to about half a UI (logic note).
     - Every logic case (model).
   * - TL4
     - Logic case train_long_short, margin check. VREF was centred on read trains, whose bursts
       follow data. A burst after an idle line starts from the termination's low level, and
       isolated reads failed at VREF two codes above the trained one.
     - moderate
     - Training step 6 sweeps VREF again on reads four cycles apart, each behind an idle line,
       at the final timing and slip, and keeps that window's centre.
     - Logic cases, each training's margin check on isolated reads (model).
   * - TL5
     - Lane at ss with the codes trained on the buffer-loop model (DQS VREF 36): bit 0 of the
       first burst read wrong. The first toggling preamble cycles after an idle line are short
       (57, 75 and 83 ps high at the DQS receiver output), and the quarter and deskew lines
       shorten a short high phase far more than a long one: the third pulse, which samples
       bit 0 at a 4.45 UI lag, reached clk as 16 ps. The model's strobe path delayed both
       edges alike, so the duty trim did not see the lines' loss.
     - serious
     - bench/strobe_delays.sp measures both edges, and the model gives falling crossings their
       own quarter and deskew delays, so the trim settles lower (DQS VREF 33 at ss). The lane
       raises gate_en where the read logic expects it, before the third toggling cycle, so the
       first two short cycles stay outside the gate. The lines' loss of short pulses and the
       receiver's slow recovery from idle are not changed and stand in signoff/pending as
       strobe_first_pulse (strobe first pulse note).
     - Lane at ss (transistors), prbs rows; the strobe path's nodes saved in a 5.6 ns rerun of
       the lane deck at DQS VREF 36, 33 and 31.

Changes with the offset bench, the short lane and the doubled wires
-------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - OF1
     - Offset bench, 20 seeds at every corner and temperature end. The receiver's own offset
       has a sigma of about 80 mV at the pad, mostly from the weak-inversion current sources of
       both Cherry-Hooper stages behind a first stage with a DC gain of 0.44, so 4 to 7 seeds
       put the samplers' flips beyond the VREF DAC's 40 to 210 mV. Training stops at an end
       code, and the worst residual is 48.5 to 86.7 mV against 12.
     - critical
     - Not fixed. Five receiver changes (less first-stage degeneration, current sources as
       series pairs, both, resistor sinks, pairs on the sinks only) each missed a receiver row;
       the best reaches 71.2 mV. A per-bit offset trim in the receiver, trained ahead of VREF,
       is the way out and needs its own review (receiver offset note).
     - Bench offset at every corner, -40 and 125 C (schematic). The row stands in
       signoff/pending with its best figure.
   * - SD1
     - Lane at ss with every wire load doubled. The first strobe pulse after the gate opens died
       in the deskew line at code 63, and bench/strobe_delays.sp, which paired the third input
       edge with the third clk edge, gave a delay one strobe cycle late (644 against 444 ps).
     - serious
     - The deck drives four strobe cycles and measures from the last input edges to the last clk
       edges, and checks that every stage group between them takes 0 to 200 ps. At 1x the
       delays move by at most 0.23 ps and the model's figures and codes do not change.
     - Model bench block runs at every corner; `make lane-wires` (0 errors in 128 bits at ss,
       transistors).
   * - MF1
     - Planted fault long_zero_control. With the zero switch never closing, the buffer loop's
       long-mode fit ran its zero branch to a series ratio of 1.5e-11 (tt) or into a singular
       network (ff), so the model bench stopped at ff and gave no figure.
     - moderate
     - A long-mode fit whose residual or series ratio leaves its range is done again within
       bounds, from the usual start and from the short-mode constants with the branch cut off.
       The clean receiver's fits stay in range, so its parameters are unchanged.
     - Fault long_zero_control on model_width at every corner (0.42 to 0.43 UI against 0.6,
       model); test of a long-mode fit on a response with no zero.

Review of the landed training, offset and wire-load work
--------------------------------------------------------

The landed netlists, benches, model, logic and notes were read, the model was rebuilt and run
at tt, the logic was synthesised and timed on a wire-free mapping at SS, and two logic cases were
rerun with deliberate mutations in scratch copies. The receiver's findings (RM1, RM2, RM6, RM7 and the model's part of RM8) are
taken up with the receiver's redesign, and the rows that they touch (offset, rx_noise) stand in
signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RM1
     - Every corner. The receiver's own offset has a sigma of 74 to 81 mV at the pad (bench
       offset, schematic), so 4 to 7 seeds of 20 put the samplers' flips beyond the VREF DAC's
       reach, and its noise referred to the pad (about 8 mV rms at tt, bench model) closes the
       statistical eye at 1e-12. Both come from current sources in weak inversion on one side
       of a signal node, behind a first stage with a DC gain of 0.44 from the pad. The plan
       gave the receiver no offset or noise budget.
     - serious
     - Not yet made; taken up with the receiver's redesign.
     - Pending rows offset and rx_noise.
   * - RM2
     - tt. The statistical eye refers the receiver's output noise to the buffer pair's input
       through the gain of a tanh fitted over the pair's whole DC sweep (8.75) and maps the
       levels back through that tanh, while the noise is a small-signal figure at balance,
       where the measured slope is 10.3. The referred noise comes out 7.7 mV rms in place of
       6.5 mV, and the margin about 0.11 UI low (model).
     - serious
     - Not yet made; taken up with the receiver's redesign.
     - Pending row rx_noise, which holds the model's margin.
   * - RM3
     - Strobe absent with the step limit at 1. The step time-out branch ran ahead of the state
       case on every busy cycle whose timer was over the limit and set the state to finish, and
       nothing cleared the timer, so the finish state, the only one that lowers busy and raises
       done, never ran. Done rose at cycle 16,777,218 when the 24-bit timer wrapped, and with
       the limit at 0 training never ended.
     - serious
     - The time-out branch leaves the finishing state alone, so busy falls and done rises on
       the next cycle. The timer is 20 bits, and a limit of 0 times out on the first cycle, so
       training ends at once with the step time-out flag alone (logic step time-out note).
     - Logic case step_timeout: strobe absent with the limit at 1 and then 0, each within a
       300-cycle bound, done and the step time-out flag required (8 checks, 0 failed, 76
       cycles, Verilator); a pytest of the same.
   * - RM4
     - Duty-trim logic case with the trim step's DQS VREF frozen at step 0's code. Its checks
       held by construction or accepted either outcome, and its 3.5 ps duty error lay under the
       4 ps flag limit, so the case passed with a trim that did nothing.
     - serious
     - A second case, duty_trim_large, injects 8 ps of duty error and requires no flag, a kept
       DQS VREF other than step 0's in each byte (read while steps 1 and 2 run), the residual
       within the limit and clean reads after training. duty_trim is kept as it was.
     - Logic case duty_trim_large (55 checks, 0 failed; both bytes trimmed from code 29 to 31).
       On the frozen-trim mutation, run once in a scratch copy, it fails 5 checks (both bytes
       kept 29, residuals 77 and 85 against 43) while duty_trim still passes (logic trim case
       note).
   * - RM5
     - Flow at SS. The logic mapped to 84,459 ASAP7 cells with 11,266 flops (50 run trackers a
       sweep point, 48 copies of the centre arithmetic, 64 step-1 trackers, eight-word FIFOs),
       and the slot's upper half ran from a rising-edge div4 flop through the 31-position slip
       multiplexer into the FIFO on the falling edge, 136 ps short at SS with ideal clocks.
     - serious
     - Eight edge slots a bit in a ring with one shared update unit, first and last passing
       codes kept in place of run tables, four-entry FIFOs, a smaller checker, asynchronous
       reset only where needed. Slots 2 and 3 reach the FIFO unslipped and the slip is applied
       on the clk_ctl side. 25,330 cells with 5,339 flops (logic size note).
     - Yosys count and OpenSTA on the mapped logic at SS with ideal clocks (517 ps of setup
       slack on clk_ctl, 225 ps on div4); all 17 logic cases pass. The stock flow, now run by
       every CI run before sign-off (`make flow` in `make check`), routes it clean at 45%
       utilisation in 37 to 47 minutes on eight cores: in the clean-clone CI run of commit
       460699a, 0 violations, 4.7 ps of setup slack at the slow corner and 4.4 ps of hold
       slack at the fast corner with a 5% derate, the slot's upper half included (bench flow),
       and the routed-database fault caught (16 violations). The flow's synthesis gives
       29,742 cells, under the plan's 30,000 but still about three times the tenth of 98,467
       that the finding's "ten times what it needs" points to.
   * - RM6
     - ss. Several model structures were each run against the long lanes, and the one kept
       passes the ss height row at 19.2% against 20 (model buffer loop note), so that row shows
       the choice of model rather than independent agreement. The transistor eye window starts
       a group delay after bit 0 and the model's at bit 0, so the two eyes cover bits -1 to 126
       and 0 to 127.
     - minor
     - Not yet made; taken up with the receiver's redesign.
     - None yet.
   * - RM7
     - tt. term_rl leaves the receiver's input pair off the pad (0.08 dB of return loss,
       schematic), and strobe_delays drives the strobe gate from ideal sources at 75 mV a side
       around 0.45 V, where the receiver delivers about 500 mV a side around 0.40 V (about 3 ps
       of the fixed delay, schematic).
     - minor
     - Not yet made; taken up with the receiver's redesign.
     - None yet. The fixed delay stands in signoff/pending as strobe_fixed_delay.
   * - RM8
     - Written reasons that no longer matched the circuit: the termination switch's drain was
       given as 16 fF, the strobe gate's pair drains as near 0.4 V and the bias core as in weak
       inversion.
     - minor
     - The reasons beside the devices now give what the operating points show: 33 fF of drain
       capacitance at the pad mean (32 fF at 0.25 V), pair drains at 0.34 V at tt (0.31 to
       0.38 V over the corners and temperature ends) and a core in moderate inversion (gm/ID
       19.5 /V at tt, 14 to 25 /V over the corners), with the wide device in weak inversion.
       The model's notes are brought to the code with the receiver's redesign.
     - Operating points of term, rx with rx_bias and strobe_gate, and rx_bias alone at tt, ss
       and ff at both temperature ends (schematic); term_rl and rx_ac at tt unchanged.

Review of the landed logic and flow
-----------------------------------

The repaired logic, its SDC, the flow's configuration, the flow bench and the two new faults
were read, and a clean-clone CI run of commit cfb03c8 was timed. RF1, RF2, RF4 and RD1 are fixed.
RC1 and RF3 are not: CI still takes more than an hour, and the logic is still over its cell
row. "The CI run below" is the clean-clone run of commit 860ef12 (4,181 s, SIGNOFF OPEN), and
"the later CI run" that of commit 19827d8 (4,399 s).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RC1
     - The next landing. CI took 7,145 s at the last landing against its limit of 7,200 s,
       because `make check` ran the flow alone, on 1.8 cores outside detailed routing, before
       `signoff run` started its benches.
     - serious
     - The flow starts in the background with `signoff run` and holds build/flow.lock until it
       ends. The locked rows put the flow's rows first, so the flow bench is queued first and
       waits on the lock before it reads the routed database. A `signoff run` on its own judges
       the database that is there or fails on a missing or stale one, and no fault copy runs
       the flow. Then the deskew sweep runs in four processes a point, the flow bench's sessions
       run side by side, and the flow skips its stage metrics and IR-drop report. Not reached:
       the hour. The CPU total (30,620 s, 63.8 minutes of eight cores) is over it. A second
       pass cut the benches: the strobe delay settings stop after their last clk edge and the
       channel runs keep only their probes (about 65 CPU s of each of the 12 block runs), and
       the link model integrates the DQ receiver only as far as the samplers look (the logic
       bench from 930 to 388 CPU s). The smaller logic of RF3 did not make the detailed router
       cheaper, so the later CI run took longer.
     - Clean-clone CI run of commit 3401bc5: 4,121 s in all, the flow 3,115 s beside the other
       benches (every one of which ended 2,507 s in), the flow bench's wait 2,999 s. The 44
       figures of its report equal those that the README's results table and the datasheet
       print, to their printed digits (CI cost note). A pytest holds the bench's wait
       on a lock held by another process. The CI run below: 4,181 s, the flow 3,416 s, every
       other bench run ended 2,878 s in, the faults check 521 s; every figure of the lane,
       model, offset, deskew, wire, block and channel rows equal to the run of commit 3401bc5
       (CI cost note). The later CI run: 4,399 s, the flow 3,619 s with 10,542 CPU s in
       detailed routing, the CPU total 31,948 s; 113 of its 116 row figures equal to the CI run
       below, the other three being the flow's setup and hold slack and the cell count. Its
       faults check missed routed_db (RF2 row).
   * - RF1
     - A slow FIFO hand-off: no clk_ctl/div4 crossing has a bound.
     - serious
     - The clock groups now hold only the sixteen div4 clocks. From each div4 to clk_ctl every
       path is a Gray pointer or a FIFO word: set_max_delay -ignore_clock_latency of 800 ps on
       the pointers into their synchronisers, 1600 ps on the words, and no hold check. From
       clk_ctl into the div4 domains every path is slip_code, rearm or the reset, a false path
       with its written reason (they move only while the gate is closed). Every logic case now
       fails if one of the three changes while a div4 moves or a burst's edge is on its way, or
       the slip while the gate is open.
     - Flow bench crossing_slack_ns, the worst slack under the two bounds: 533.6 ps at the
       slow corner (CI run below). The logic bench's check passes in all 19 cases, and with the
       code outputs updated while the gate is open, in a scratch build, train_long_long
       failed it 18 times.
   * - RF2
     - A routing that does not converge: the router's own final count is printed but not
       added to the violations.
     - serious
     - violations is now the sum of the router's own final count (flow_route_drc) and the
       bench's re-check, which still keeps only the markers that all three tilings find.
     - Row flow_violations (0 in the CI run below, with 36 markers at one tiling only); fault
       routed_db. A pytest reads the synthesis count and the crossing slack. In the later CI
       run the damaged database stopped the bench's parasitic extraction (ODB-0391, a wire
       shorted to another pin), so the bench gave no figure and routed_db was not caught. The
       bench now prints the violations when the extraction or a timing session fails, and leaves
       out the slack figures, whose rows then fail for want of a value. On a copy of that run's
       project with the fault's patch and build step applied by hand, the fixed bench gave
       violations 13 (7 markers at every tiling, 4 open nets, 2 placement violations) and no
       slack figure. A pytest drives the bench with a failing extraction. The faults check
       itself was not run again in whole (CI cost note).
   * - RF3
     - The flow's cost: 29,742 cells and 5,339 flops where the scope needs about half.
     - serious
     - Not met. First pass: slots 2 and 3 are taken on the rising edge already in their word places,
       so the FIFO words are 16 bits and the controller side has no slip selection, and the trim
       table has enables of its own. 28,777 cells and 5,083 flops in the flow's synthesis. The
       tracker ring, the codes held three times and the sixteen checkers are unchanged (logic
       size note). The flow itself was made cheaper: M2 and M3 held back in global routing and
       no stage metrics or IR-drop report; ABC's area script gave 27,280 cells but routed slower
       and was not kept (logic flow note). Second pass: the register reads, the FIFO, the checker
       and the deserialiser rewritten in forms that map to one or two cells a bit, and the code
       outputs without a reset of their own, with the same ports and cycles (logic size note,
       Third pass). 24,032 cells and 5,275 flops.
     - Row logic_cells (at most 18,000), open at 24,032 in signoff/pending (the later CI run).
       The flow alone took 1,698 s and its detailed router 127 CPU minutes on this machine with
       no other work, against 2,207 s for the logic before the first pass. After the second
       pass the router took 181 CPU minutes in a run nearly alone and 176 in the later CI run,
       because more violations were left after its first iteration (logic flow note, The
       smaller logic did not route faster). The logic bench's 19 cases give the same checks and
       figures after both passes.
   * - RF4
     - The duty-trim case trusts the logic's residual, the repair loads both corners'
       libraries with arcs missing, and the div4 clocks carry no uncertainty.
     - minor
     - duty_trim_large judges the duty error left at the samplers, measured from the bench's own
       link with the injected error, and requires more than 4 ps at step 0's code. The div4
       clocks carry 20 ps of setup and 10 ps of hold uncertainty. The missing arcs were reported
       with both corners loaded and with the FF library alone: the FF library adds an
       unconditional XOR, XNOR and half-adder arc beside the conditional ones, only that arc is
       dropped, and the conditional arcs keep their FF delays, so the fast corner's hold repair
       is not affected (logic flow note).
     - duty_trim_large: 0.70 and 0.71 ps at the kept codes, 6.59 and 6.60 ps at step 0's (tt,
       model). Its copy at ff, ff_duty_trim_large, fails with -4.41 and -4.66 ps left and is a
       listed miss (pending row ff_duty_trim). The same delays of an XOR2x2 in both sessions
       (41.18, 49.73, 40.92 and 44.84 ps).
   * - RD1
     - Stale or unsourced statements around the documents' figures.
     - minor
     - The earlier reviews' cells that said "not built yet" now name what covers each finding,
       RM1, RM2, RM6 and RM7 have rows, RV2's fast-corner cases are built (ff_train_long_long
       and ff_duty_trim_large), the lag bound reads 4.5 UI, the peak ratio 1.622, citations
       name titles, and the README's results table, its commands' times, the flow note and the
       datasheet name the CI run below.
     - Read against the CI run below.

Review of the landings on CI time
---------------------------------

The landings from commit 3401bc5 to 670516a were read against the SDC, the FIFO, deserialiser
and gate RTL, the logic bench's checks, the flow bench and the cost cuts, and a clean-clone CI
run of 670516a was timed. RG1 to RG5 are fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RG1
     - A change that stops training at ff with the 8 ps duty error passes, because every check
       of ff_duty_trim_large was counted apart from the failures and no row read the count.
     - serious
     - Only the case's two checks of the duty error at the samplers are listed misses. Every
       other failed check of the case is a failure, a listed check that passes is a failure,
       and a case whose count of failed checks differs from the checks it prints stops the
       bench. The listed misses are the figure of the row ff_duty_trim, which stands in
       signoff/pending.
     - pytest cases in the logic tests: a fake bench output in which ff_duty_trim_large also
       fails "training did not end" gives failures = 3 against 2 without it, a listed check
       that passes adds a failure, and unequal counts stop the bench. The logic bench at tt
       (``signoff sim``, model): failures 0, listed misses 2, 19 cases (16 since RG5's duty
       check reads every bit).
   * - RG2
     - A warm reset shorter than one clk_ctl period can leave a stale write pointer in the
       unreset synchroniser, and the read pointer then runs eight words ahead of the tags.
     - moderate
     - Both synchroniser stages take the same asynchronous reset as the write pointer, which
       holds for any reset width and any delay of the reset tree under a clk_ctl period.
     - Icarus FIFO reset test, run by the logic bench (its failure counts in logic.failures):
       three words read, a 200 ps reset 300 ps ahead of a clk_ctl edge with the write reset
       300 ps late, then four words. With the fix 4 words are taken and none is wrong; the
       unreset synchroniser of commit 701a394 takes 10 words, all wrong.
   * - RG3
     - The quasi-static control check cannot fail for rearm or the reset, because rearm falls
       before the new period's div4 edges are queued and the reset moves only before any case
       takes its baseline.
     - moderate
     - The bench now checks rearm and the end of a reset against the first div4 edge of the
       new gate period once that period's edges are queued, and requires 200 ps between them
       (the cases show about 650 ps). A reset during a burst has no case, so the SDC says that
       the reset is checked only at its end, with no read in flight.
     - A scratch build whose rearm falls one clk_ctl edge after the gate opens (rearm taken
       from its flop alone) failed single_read with one control change while a div4 was
       moving; the restored build passes it. The logic bench at tt (model): failures 0.
   * - RG4
     - The flow repaired hold with a 20 ps margin on an underated clock tree, while the flow
       bench applies a 5% derate, which took about 13 ps of the margin back on a port path
       (0.1 ps left at the fast corner).
     - moderate
     - The SDC that the flow and the bench both read sets the 5% derate, so the flow's
       repairs see the timing that the bench judges.
     - Flow and flow bench run by hand on this machine with nothing else running. The RTL of
       commit 670516a (6 cores): hold slack 11.8 ps at fast (was 0.1) and 30.1 ps at slow,
       setup slack 51.3 ps at slow (was 12.2) and 228.3 ps at fast, crossing bounds 600.2 ps,
       0 violations. With RG2's synchroniser reset (7 cores): hold 18.5 ps at fast and
       27.9 ps at slow, setup 34.9 ps at slow and 229.1 ps at fast, crossing bounds 582.9 ps,
       0 violations, 24,236 cells. The path of the finding, compared at fast in the bench's view (routed SPEF) and in
       the flow's global-route view with the same SDC: 75.4 and 76.7 ps. The comparison
       showed that the bench's SPEF round trip had dropped the parasitics of 144 nets whose
       names carry brackets (the div4 clock trees among them); the bench now reads every
       name, and a lost one fails it. With every name read the hold slack at slow is
       19.1 ps (flow note, Parasitics lost between extraction and timing).
   * - RG5
     - Small statements and checks around the crossings, the duty check and the model's noise.
     - minor
     - The SDC says that a FIFO word's bound keeps one clk_ctl period in hand, the RF4 row gives
       the ff residuals with their sign, and the link model refuses a receiver noise that is
       not positive, which a noise run that failed silently would give. The SDC stops the flow
       and the timing session when *wgray_r1* matches other than the 48 synchroniser flops, the
       flow bench prints the pointers' own slack under the 800 ps bound beside the crossing
       slack, and two project rows (flow_crossing, flow_pointer) hold both at zero or more.
       ff_duty_trim_large checks the duty error at the samplers of every bit, each at its own
       deskew code, not only bits 0 and 8.
     - A case of the model's parameter tests: rx_noise_v 0 fails with its name. The first
       form of the pattern check, on cells, stopped a flow run at clock tree synthesis with
       96 matches, because the flow names a tie cell after each flop; on the D pins the
       placed database gives 48. A flow and flow bench run outside CI (4 cores): crossing
       and pointer slack 582.8 ps at the worst corner, 0 violations. The logic bench at tt
       (model): failures 0, listed misses 16, the duty error left at ff at -4.29 to
       -4.72 ps over the sixteen bits.

Review of the landed receiver and model
---------------------------------------

The findings of the review of the landed training, offset and wire-load work that were left to
the receiver's redesign are taken up here, and each row below replaces that review's entry for
its finding. The lane bench's comparison of the two eyes, the return-loss and strobe delay
benches, and the written reasons beside the termination switch and the strobe gate's pair were
read against the link model and against operating points of the blocks. RM2, RM6, RM7 and RM8
are fixed, RM1 in part: the specification's offset row is met and the receiver's own offset and
noise rows are not.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RM1
     - Every corner. The receiver's offset before training has a sigma of about 80 mV at the
       pad and its input-referred noise about 8 to 11 mV rms, both from current sources on one
       side of its signal nodes behind a first stage of gain 0.44 (schematic).
     - serious
     - Fixed in part (attempt 9 of the receiver offset note). The first stage has one tail for
       both sides from a vdd·k/R reference, 180 ohm source resistors, and most of its current
       leaving x1 through 400-fin NMOS sinks on the same reference beside 540 ohm resistors,
       so the sinks take little signal current and the first stage's gain from the pad is
       1.08 to 1.86 (0.34 to 0.51 before). The second stage's common-mode loop acts through
       one device (Nk2) and matched resistors, its TIS pair and loads are twice as wide, and
       its compensation 150 fF with a faster error pair, because 50 fF let it oscillate at -40 C. The note gives
       the allocation by source (offset at the pad, noise share, fins or ohms, current). The
       offset bench prints rx_offset_sigma_mv and rx_ac prints rx_noise_pad_mv under two
       project rows of at most 15 and 1.5 mV. Both still miss (20.7 to 25.7 mV and 3.19 to
       4.28 mV), led by the second stage, and stay in signoff/pending.
     - Clean-clone CI run of commit e2fa60d: bench offset at every corner, worst residual
       2.16 to 4.33 mV against 12 with no seed beyond the DAC's span (48.5 to 86.7 mV
       before), rx_offset_sigma_mv 20.7 to 25.7 (75.0 to 82.3); bench rx_ac at every corner,
       rx_noise_pad_mv 3.19 to 4.28 (7.43 to 11.32), DC gain 12.82 dB or more, compression
       0.98 dB or less, long mode 5.10 dB or more (schematic); bench model, margin at 1e-12
       0.218, 0.170 and 0.267 UI at tt, ss and ff (-0.090, -0.245 and -0.065 before, model);
       bench lane, 0 errors and agreement 17.39% or better at every corner (transistors).
   * - RM2
     - tt. The statistical eye referred the receiver's output noise to the buffer pair's input
       through the gain of the tanh fitted over the pair's whole DC sweep (8.75) and mapped the
       levels back through that tanh, while the noise is a small-signal figure at balance,
       where the measured slope is 10.3. The referred noise came out 7.7 mV rms in place of
       6.5 mV, and the margin about 0.11 UI low (model).
     - serious
     - The model bench keeps the pair's measured DC transfer (x3p - x3n to outp - outn, from
       the sweep that gives rx_loop_tanh) as rx_loop_transfer, 41 of the sweep's points at
       even output steps. The statistical eye divides the output noise by the table's slope
       around its zero crossing and maps the levels and the threshold back by monotone cubic
       interpolation of the table. The loops still run on the tanh. The reader refuses a
       table that does not rise strictly, has fewer than 8 points or does not cross 0. A file
       without it, such as the committed snapshots, still serves the link and the logic bench,
       and stops the statistical eye (link model note).
     - pytest test_noise_and_levels_go_through_the_measured_transfer: a table in straight
       pieces with a slope of 10 at balance, 3.44 from end to end and a tanh gain of 6, with
       the threshold at 0 and at 0.3 V, gives the slope, the referred noise and the lowest
       BER worked by hand (the old referral would put the levels 16 and 29 sigma out in place
       of 7); the reader's cases for the table. The model bench at tt on the blocks of commit
       e36e354 (schematic, model): slope 10.29 at balance, 6.53 mV rms referred, lowest BER
       4.4e-17, bathtub 0.129 UI, margin -0.071 UI, where the tanh gave 7.68 mV, 8.2e-13,
       0.021 UI and -0.179 UI. At ss and ff the margin is -0.245 and -0.047 UI (-0.245 and
       -0.070 before).
   * - RM6
     - Long channel at ss. The model's structure was picked from several, each run against the
       long lanes, and the kept one meets the ss height row at 19.2% against 20, so that row
       shows the choice of model more than an independent agreement. The transistor eye's
       window also opened a channel delay (323 ps) after bit 0 left the DRAM and the model's at
       its own latency (395 ps at tt), 72 ps later, so the two eyes did not cover the same bits.
     - minor
     - The lane bench starts the transistor eye's window at the model's latency for the DQ path
       in the lane's mode (`galena-model pulse --mode`), so both eyes cover the same 128 UIs.
       The energy keeps the 128 UIs that start a channel delay after bit 0, as the bits cross the
       pad. The model notes say that the long lane's agreement rows chose the structure and that
       the short lane took no part in it (design note Model against transistors: the buffer
       loop, Which runs chose the model).
     - Two pytest cases of the lane bench: the window starts at the given latency and spans 128
       UIs, and a latency under the channel's delay or an empty window fails. Lane at tt
       (`signoff sim`, transistors and model): 0 errors in 128 bits, eye 657.3 mV and
       0.653 UI against the model's 687.2 mV and 0.662 UI, agreement 4.6% and 1.3% (668.1 mV,
       2.9% and 1.4% before, datasheet), energy 0.2634 pJ (0.2632), trained codes 25, 28, 5
       and 22 (deskew 20 before). The lane at ss and ff and the short lane were not rerun.
   * - RM7
     - tt. The return-loss bench left the receiver's input pair off the pad (0.07 dB), and the
       strobe delay bench drove the strobe gate from ideal sources swinging 75 mV a side around
       0.45 V, where the DQS receiver swings about 0.26 V a side around 0.40 V (about 3 ps of
       the fixed delay).
     - minor
     - bench/term_rl.sp places the receiver (rx and rx_bias in long mode, both samplers on its
       outputs with their clocks low) on the pad, with VREF from the DAC at the code nearest
       the pad mean, which the deck finds from operating points at the DAC's end codes. The
       mid-bias and idle sweeps are kept, and the idle sweep leaves VREF at the pad mean. In
       bench/strobe_delays.sp the bench DRAM drives the DQS pad through 40 ohm into the
       termination at code 8, and the DQS receiver with rx_bias and its VREF DAC feeds the
       gate. The DAC's code is the one nearest the pad mean, which the model bench now finds
       ahead of the strobe delays. The delays are still taken from the gate input's crossing,
       where the model places its strobe crossing. The receiver starts from zero with the rest,
       so the gate opens at 0.7 ns and the strobe at 0.9 ns, 0.5 ns later than before. The
       library cells and each deck's includes cover rx, rx_bias and vref_dac.
     - Row return_loss (`signoff sim`, schematic, -40 / 125 C): 16.85 / 16.67 dB at tt
       (16.92 / 16.74 before), 14.69 / 14.20 at ss and 16.70 / 16.96 at ff. Model bench at tt,
       ss and ff (schematic block runs): tq0 180.4, 250.5 and 135.6 ps (183.2, 253.4 and
       138.3 before), every printed model figure unchanged. The block runs took 528 CPU s at
       tt against 283, of which the strobe delays 455 against 219, so every block run in CI
       costs about 4 CPU minutes more. The pending row strobe_fixed_delay carries the new
       delays. The committed snapshots of the logic bench still hold the delays of the ideal
       feed and were not regenerated.
   * - RM8
     - The model's part. The block-run table came from an earlier receiver (rx_ch_tanh,
       rx_out_tanh_long and 85.3 mV of noise at tt), the model's notes described a buffer
       convolution that the code no longer has, and the noise note called an output spectrum
       shaped by the long-mode peak flat.
     - minor
     - The block-run table is printed from the committed snapshots by doc/model_block_runs.py,
       which also lists the netlists changed since (term, rx_bias and strobe_gate). The block
       runs and problem notes describe the second stage and the buffer as the loops that
       model/path.cpp integrates, and the noise note gives the spectrum as white noise at the
       input shaped by the long-mode response (0.35 uV per root hertz at 0.1 GHz, 0.89 at
       5.1 GHz, 20.6 to 21.0 nV behind the first stage over the band, model bench at tt).
     - The notes read against model/path.cpp and model/link.cpp; the table as the script
       prints it.
   * - RM8
     - Written reasons in the termination and the strobe gate checked against the circuit. The
       16 fF and 0.4 V of the finding had already gone, but the switch's 33 fF held only at
       the pad mean (32 fF at 0.25 V), and the gate's tail and pair currents were those of the
       ideal 0.45 V feed.
     - minor
     - term.sp gives the drain capacitance with its bias (33 fF at the 0.12 V pad mean).
       strobe_gate.sp gives the tail as about 51 uA and each side as about 26 uA at tt at the
       DQS receiver's 0.40 V common mode, and keeps the pair drains near 0.34 V.
     - Device operating points (schematic, scratch decks). Switch drain capacitance from the
       BSIM-CMG cdd and from the imaginary part of a 1 GHz AC current, which agree: 33.1 fF
       at 0.12 V and 32.2 fF at 0.25 V at tt, 32.5 and 31.6 fF at ss, 125 C. The gate fed by
       the receiver with its pad held on VREF: pair drains 0.343, 0.338 and 0.360 V and tail
       51.3, 35.9 and 73.7 uA at tt, ss and ff (0.319 V and 63.1 uA at tt from ideal 0.45 V).
