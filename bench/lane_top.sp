.subckt lane_top pad_dq pad_dqs long gate_en
+ vr_dq5 vr_dq4 vr_dq3 vr_dq2 vr_dq1 vr_dq0 vr_dqs5 vr_dqs4 vr_dqs3 vr_dqs2 vr_dqs1 vr_dqs0
+ q2 q1 q0 d5 d4 d3 d2 d1 d0 t3 t2 t1 t0
+ rxp rxn clk clkb div2 div4 e3 e2 e1 e0 o3 o2 o1 o0
+ vdd_bit vdd_byte vss term_dq_vss term_dqs_vss

* supply branches, one a block, each drawn like a supply for the energy split. The quarter-UI
* line stays on vdd_byte itself: with a branch in series with its supply the lane at ss crawls
* through the supply ramp in steps under 0.1 ps, so its share is what vdd_byte gives beyond the rest
Vsup_term_dq vdd_term_dq vdd_bit 0
Vsup_dac_dq vdd_dac_dq vdd_bit 0
Vsup_rx_dq vdd_rx_dq vdd_bit 0
Vsup_deskew vdd_deskew vdd_bit 0
Vsup_samplers vdd_samplers vdd_bit 0
Vsup_demux vdd_demux vdd_bit 0
Vsup_term_dqs vdd_term_dqs vdd_byte 0
Vsup_dac_dqs vdd_dac_dqs vdd_byte 0
Vsup_bias vdd_bias vdd_byte 0
Vsup_rx_dqs vdd_rx_dqs vdd_byte 0
Vsup_gate vdd_gate vdd_byte 0

* pads and terminations
xterm_dq pad_dq t3 t2 t1 t0 vdd_term_dq term_dq_vss term
xterm_dqs pad_dqs t3 t2 t1 t0 vdd_term_dqs term_dqs_vss term

* references and bias
xdac_dq vr_dq5 vr_dq4 vr_dq3 vr_dq2 vr_dq1 vr_dq0 vref_dq vdd_dac_dq vss vref_dac
xdac_dqs vr_dqs5 vr_dqs4 vr_dqs3 vr_dqs2 vr_dqs1 vr_dqs0 vref_dqs vdd_dac_dqs vss vref_dac
xbias nbias pbias vdd_bias vss rx_bias

* receivers
xrx_dq pad_dq vref_dq rxp rxn long nbias pbias vdd_rx_dq vss rx
* the strobe receiver always peaks: unpeaked, a strobe after a long idle on the long channel
* toggles about its drifting baseline and its duty error swamps the eye
xrx_dqs pad_dqs vref_dqs dqs_p dqs_n vdd_rx_dqs nbias pbias vdd_rx_dqs vss rx

* strobe path
xgate dqs_p dqs_n gate_en gated open vdd_gate vss strobe_gate
xquarter gated quarter q2 q1 q0 vdd_byte vss delay_quarter
xdeskew quarter clk clkb d5 d4 d3 d2 d1 d0 vdd_deskew vss delay_deskew

* samplers, divider and demux
xs_even rxp rxn clk even evenb vdd_samplers vss sampler
xs_odd rxp rxn clkb odd oddb vdd_samplers vss sampler
xdiv clk open div2 div4 vdd_demux vss strobe_div
xdm_even even clk div2 div4 e3 e2 e1 e0 vdd_demux vss demux4
xdm_odd odd clkb div2 div4 o3 o2 o1 o0 vdd_demux vss demux4
.ends lane_top
