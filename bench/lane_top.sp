.subckt lane_top pad_dq pad_dqs long gate_en
+ vr_dq5 vr_dq4 vr_dq3 vr_dq2 vr_dq1 vr_dq0 vr_dqs5 vr_dqs4 vr_dqs3 vr_dqs2 vr_dqs1 vr_dqs0
+ q2 q1 q0 d5 d4 d3 d2 d1 d0 t3 t2 t1 t0
+ rxp rxn clk clkb div2 div4 e3 e2 e1 e0 o3 o2 o1 o0
+ vdd_bit vdd_byte vss term_dq_vss term_dqs_vss

* pads and terminations
xterm_dq pad_dq t3 t2 t1 t0 vdd_bit term_dq_vss term
xterm_dqs pad_dqs t3 t2 t1 t0 vdd_byte term_dqs_vss term

* references and bias
xdac_dq vr_dq5 vr_dq4 vr_dq3 vr_dq2 vr_dq1 vr_dq0 vref_dq vdd_bit vss vref_dac
xdac_dqs vr_dqs5 vr_dqs4 vr_dqs3 vr_dqs2 vr_dqs1 vr_dqs0 vref_dqs vdd_byte vss vref_dac
xbias nbias pbias vdd_byte vss rx_bias

* receivers
xrx_dq pad_dq vref_dq rxp rxn long nbias pbias vdd_bit vss rx
* the strobe receiver always peaks: unpeaked, a strobe after a long idle on the long channel
* toggles about its drifting baseline and its duty error swamps the eye
xrx_dqs pad_dqs vref_dqs dqs_p dqs_n vdd_byte nbias pbias vdd_byte vss rx

* strobe path
xgate dqs_p dqs_n gate_en gated open vdd_byte vss strobe_gate
xquarter gated quarter q2 q1 q0 vdd_byte vss delay_quarter
xdeskew quarter clk clkb d5 d4 d3 d2 d1 d0 vdd_bit vss delay_deskew

* samplers, divider and demux
xs_even rxp rxn clk even evenb vdd_bit vss sampler
xs_odd rxp rxn clkb odd oddb vdd_bit vss sampler
xdiv clk open div2 div4 vdd_bit vss strobe_div
xdm_even even clk div2 div4 e3 e2 e1 e0 vdd_bit vss demux4
xdm_odd odd clkb div2 div4 o3 o2 o1 o0 vdd_bit vss demux4
.ends lane_top
