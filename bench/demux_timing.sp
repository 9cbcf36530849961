demux output timing against div4: samplers, strobe divider and demuxes on the deskewed strobe
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/delay_deskew.sp
.include ../spice/sampler.sp
.include ../spice/strobe_div.sp
.include ../spice/demux4.sp
.param vdd=0.7 res_scale=1.0 cap_scale=1.0 cwire=1.5e-16
.param vcm=0.45 vdm=5m tdata=0

Vsupply vdd 0 {vdd}

* the loads' balanced latches leave no operating point at some corners, so every run starts from
* zero and the first strobe edge comes 300 ps later, after the power-up

* 5 GHz strobe through a quarter-chain sized driver
Vclock source 0 pulse(0 {vdd} 300p 18p 18p 82p 200p)
Nsn source_n source 0 0 nmos_slvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07
Nsp source_n source vdd vdd pmos_slvt nfin=3 adej=4.38e-15 pdej=1.83e-07 asej=4.38e-15 psej=1.83e-07
Ndn in source_n 0 0 nmos_slvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07
Ndp in source_n vdd vdd pmos_slvt nfin=3 adej=4.38e-15 pdej=1.83e-07 asej=4.38e-15 psej=1.83e-07

* deskew at mid-scale drives clk and clkb as in the lane
Vcode5 code5 0 {vdd}
Vcode4 code4 0 0
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
xdeskew in clk clkb code5 code4 code3 code2 code1 code0 vdd 0 delay_deskew

* gate held open
Vopen open_n 0 0
Nopn open open_n 0 0 nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07
Nopp open open_n vdd vdd pmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07

* receiver output, PRBS7 at 10 Gb/s from 40 ohm, each bit centred on its sampling edge by tdata
Vdatap datap 0 pwl(
+ 0 {vcm+vdm/2} 690p {vcm+vdm/2} 710p {vcm-vdm/2} 1290p {vcm-vdm/2} 1310p {vcm+vdm/2} 1390p {vcm+vdm/2}
+ 1410p {vcm-vdm/2} 1890p {vcm-vdm/2} 1910p {vcm+vdm/2} 2090p {vcm+vdm/2} 2110p {vcm-vdm/2} 2490p {vcm-vdm/2}
+ 2510p {vcm+vdm/2} 2590p {vcm+vdm/2} 2610p {vcm-vdm/2} 2690p {vcm-vdm/2} 2710p {vcm+vdm/2} 2790p {vcm+vdm/2}
+ 2810p {vcm-vdm/2} 3090p {vcm-vdm/2} 3110p {vcm+vdm/2} 3490p {vcm+vdm/2} 3510p {vcm-vdm/2} 3690p {vcm-vdm/2}
+ 3710p {vcm+vdm/2} 3790p {vcm+vdm/2} 3810p {vcm-vdm/2} 4090p {vcm-vdm/2} 4110p {vcm+vdm/2} 4190p {vcm+vdm/2}
+ 4210p {vcm-vdm/2} 4290p {vcm-vdm/2} 4310p {vcm+vdm/2} 4490p {vcm+vdm/2} 4510p {vcm-vdm/2} 4690p {vcm-vdm/2}
+ 4710p {vcm+vdm/2} 4990p {vcm+vdm/2} 5010p {vcm-vdm/2} 5090p {vcm-vdm/2} 5110p {vcm+vdm/2} 5190p {vcm+vdm/2}
+ 5210p {vcm-vdm/2} 5290p {vcm-vdm/2} 5310p {vcm+vdm/2} 5390p {vcm+vdm/2} 5410p {vcm-vdm/2} 5590p {vcm-vdm/2}
+ 5610p {vcm+vdm/2} 6090p {vcm+vdm/2} 6110p {vcm-vdm/2} 6190p {vcm-vdm/2} 6210p {vcm+vdm/2} 6290p {vcm+vdm/2}
+ 6310p {vcm-vdm/2} 6690p {vcm-vdm/2} 6710p {vcm+vdm/2} 6990p {vcm+vdm/2} 7010p {vcm-vdm/2} 7290p {vcm-vdm/2}
+ 7310p {vcm+vdm/2} 7390p {vcm+vdm/2} 7410p {vcm-vdm/2} 7590p {vcm-vdm/2} 7610p {vcm+vdm/2} 7690p {vcm+vdm/2}
+ 7710p {vcm-vdm/2} 7890p {vcm-vdm/2} 7910p {vcm+vdm/2} 8090p {vcm+vdm/2} 8110p {vcm-vdm/2} 8190p {vcm-vdm/2}
+ 8210p {vcm+vdm/2} 8390p {vcm+vdm/2} 8410p {vcm-vdm/2} 8490p {vcm-vdm/2} 8510p {vcm+vdm/2} 8590p {vcm+vdm/2}
+ 8610p {vcm-vdm/2} 8690p {vcm-vdm/2} 8710p {vcm+vdm/2} 8890p {vcm+vdm/2} 8910p {vcm-vdm/2} 8990p {vcm-vdm/2}
+ 9010p {vcm+vdm/2} 9390p {vcm+vdm/2} 9410p {vcm-vdm/2} 9490p {vcm-vdm/2} 9510p {vcm+vdm/2} 9690p {vcm+vdm/2}
+ 9710p {vcm-vdm/2} 9990p {vcm-vdm/2} 10010p {vcm+vdm/2} 10190p {vcm+vdm/2} 10210p {vcm-vdm/2} 10290p {vcm-vdm/2}
+ 10310p {vcm+vdm/2} 10390p {vcm+vdm/2} 10410p {vcm-vdm/2} 10590p {vcm-vdm/2} 10610p {vcm+vdm/2} 10690p {vcm+vdm/2}
+ 10710p {vcm-vdm/2} 10790p {vcm-vdm/2} 10810p {vcm+vdm/2} 11090p {vcm+vdm/2} 11110p {vcm-vdm/2} 11190p {vcm-vdm/2}
+ 11210p {vcm+vdm/2} 11490p {vcm+vdm/2} 11510p {vcm-vdm/2} 11690p {vcm-vdm/2} 11710p {vcm+vdm/2} 11890p {vcm+vdm/2}
+ 11910p {vcm-vdm/2} 12090p {vcm-vdm/2} 12110p {vcm+vdm/2} 12190p {vcm+vdm/2} 12210p {vcm-vdm/2} 12290p {vcm-vdm/2}
+ 12310p {vcm+vdm/2} 12390p {vcm+vdm/2} 12410p {vcm-vdm/2} 12490p {vcm-vdm/2} 12510p {vcm+vdm/2} 12590p {vcm+vdm/2}
+ 12610p {vcm-vdm/2}
+ ) td={tdata}
Vdatan datan 0 pwl(
+ 0 {vcm-vdm/2} 690p {vcm-vdm/2} 710p {vcm+vdm/2} 1290p {vcm+vdm/2} 1310p {vcm-vdm/2} 1390p {vcm-vdm/2}
+ 1410p {vcm+vdm/2} 1890p {vcm+vdm/2} 1910p {vcm-vdm/2} 2090p {vcm-vdm/2} 2110p {vcm+vdm/2} 2490p {vcm+vdm/2}
+ 2510p {vcm-vdm/2} 2590p {vcm-vdm/2} 2610p {vcm+vdm/2} 2690p {vcm+vdm/2} 2710p {vcm-vdm/2} 2790p {vcm-vdm/2}
+ 2810p {vcm+vdm/2} 3090p {vcm+vdm/2} 3110p {vcm-vdm/2} 3490p {vcm-vdm/2} 3510p {vcm+vdm/2} 3690p {vcm+vdm/2}
+ 3710p {vcm-vdm/2} 3790p {vcm-vdm/2} 3810p {vcm+vdm/2} 4090p {vcm+vdm/2} 4110p {vcm-vdm/2} 4190p {vcm-vdm/2}
+ 4210p {vcm+vdm/2} 4290p {vcm+vdm/2} 4310p {vcm-vdm/2} 4490p {vcm-vdm/2} 4510p {vcm+vdm/2} 4690p {vcm+vdm/2}
+ 4710p {vcm-vdm/2} 4990p {vcm-vdm/2} 5010p {vcm+vdm/2} 5090p {vcm+vdm/2} 5110p {vcm-vdm/2} 5190p {vcm-vdm/2}
+ 5210p {vcm+vdm/2} 5290p {vcm+vdm/2} 5310p {vcm-vdm/2} 5390p {vcm-vdm/2} 5410p {vcm+vdm/2} 5590p {vcm+vdm/2}
+ 5610p {vcm-vdm/2} 6090p {vcm-vdm/2} 6110p {vcm+vdm/2} 6190p {vcm+vdm/2} 6210p {vcm-vdm/2} 6290p {vcm-vdm/2}
+ 6310p {vcm+vdm/2} 6690p {vcm+vdm/2} 6710p {vcm-vdm/2} 6990p {vcm-vdm/2} 7010p {vcm+vdm/2} 7290p {vcm+vdm/2}
+ 7310p {vcm-vdm/2} 7390p {vcm-vdm/2} 7410p {vcm+vdm/2} 7590p {vcm+vdm/2} 7610p {vcm-vdm/2} 7690p {vcm-vdm/2}
+ 7710p {vcm+vdm/2} 7890p {vcm+vdm/2} 7910p {vcm-vdm/2} 8090p {vcm-vdm/2} 8110p {vcm+vdm/2} 8190p {vcm+vdm/2}
+ 8210p {vcm-vdm/2} 8390p {vcm-vdm/2} 8410p {vcm+vdm/2} 8490p {vcm+vdm/2} 8510p {vcm-vdm/2} 8590p {vcm-vdm/2}
+ 8610p {vcm+vdm/2} 8690p {vcm+vdm/2} 8710p {vcm-vdm/2} 8890p {vcm-vdm/2} 8910p {vcm+vdm/2} 8990p {vcm+vdm/2}
+ 9010p {vcm-vdm/2} 9390p {vcm-vdm/2} 9410p {vcm+vdm/2} 9490p {vcm+vdm/2} 9510p {vcm-vdm/2} 9690p {vcm-vdm/2}
+ 9710p {vcm+vdm/2} 9990p {vcm+vdm/2} 10010p {vcm-vdm/2} 10190p {vcm-vdm/2} 10210p {vcm+vdm/2} 10290p {vcm+vdm/2}
+ 10310p {vcm-vdm/2} 10390p {vcm-vdm/2} 10410p {vcm+vdm/2} 10590p {vcm+vdm/2} 10610p {vcm-vdm/2} 10690p {vcm-vdm/2}
+ 10710p {vcm+vdm/2} 10790p {vcm+vdm/2} 10810p {vcm-vdm/2} 11090p {vcm-vdm/2} 11110p {vcm+vdm/2} 11190p {vcm+vdm/2}
+ 11210p {vcm-vdm/2} 11490p {vcm-vdm/2} 11510p {vcm+vdm/2} 11690p {vcm+vdm/2} 11710p {vcm-vdm/2} 11890p {vcm-vdm/2}
+ 11910p {vcm+vdm/2} 12090p {vcm+vdm/2} 12110p {vcm-vdm/2} 12190p {vcm-vdm/2} 12210p {vcm+vdm/2} 12290p {vcm+vdm/2}
+ 12310p {vcm-vdm/2} 12390p {vcm-vdm/2} 12410p {vcm+vdm/2} 12490p {vcm+vdm/2} 12510p {vcm-vdm/2} 12590p {vcm-vdm/2}
+ 12610p {vcm+vdm/2}
+ ) td={tdata}
Rdatap datap rxp {40*res_scale}
Rdatan datan rxn {40*res_scale}

xs_even rxp rxn clk even evenb vdd 0 sampler
xs_odd rxp rxn clkb odd oddb vdd 0 sampler
xdiv clk open div2 div4 vdd 0 strobe_div
xdm_even even clk div2 div4 qe3 qe2 qe1 qe0 vdd 0 demux4
xdm_odd odd clkb div2 div4 qo3 qo2 qo1 qo0 vdd 0 demux4

* logic flop inputs on the demux outputs, the logic's clock buffer and wire on div4
Cqe0 qe0 0 {1e-15*cap_scale}
Cqe1 qe1 0 {1e-15*cap_scale}
Cqe2 qe2 0 {1e-15*cap_scale}
Cqe3 qe3 0 {1e-15*cap_scale}
Cqo0 qo0 0 {1e-15*cap_scale}
Cqo1 qo1 0 {1e-15*cap_scale}
Cqo2 qo2 0 {1e-15*cap_scale}
Cqo3 qo3 0 {1e-15*cap_scale}
Cdiv2 div2 0 {2e-15*cap_scale}
Cdiv4 div4 0 {2e-15*cap_scale}

* wire loads
Cw_source_n source_n 0 {cwire*cap_scale}
Cw_in in 0 {cwire*cap_scale}
Cw_rxp rxp 0 {cwire*cap_scale}
Cw_rxn rxn 0 {cwire*cap_scale}
Cw_clk clk 0 {cwire*cap_scale}
Cw_clkb clkb 0 {cwire*cap_scale}
Cw_open open 0 {cwire*cap_scale}
Cw_open_n open_n 0 {cwire*cap_scale}
Cw_even even 0 {cwire*cap_scale}
Cw_evenb evenb 0 {cwire*cap_scale}
Cw_odd odd 0 {cwire*cap_scale}
Cw_oddb oddb 0 {cwire*cap_scale}
Cw_div2 div2 0 {cwire*cap_scale}
Cw_div4 div4 0 {cwire*cap_scale}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(source) v(clk) v(div4) v(qe0) v(qe1) v(qe2) v(qe3) v(qo0) v(qo1) v(qo2) v(qo3)

* strobe delay to clk, so that each data bit can be centred on its sampling edge
tran 1p 1.3n 0 1p uic
let half = v(vdd)[0]/2
meas tran strobe_edge when v(source)=$&half rise=3
meas tran clk_edge when v(clk)=$&half rise=1 td=$&strobe_edge
let clk_delay_ps = (clk_edge - strobe_edge)*1e12
print clk_delay_ps
let centre = clk_edge - 450e-12
alterparam tdata = $&centre
destroy all

* small and large sampler inputs, for the slowest and fastest resolution
alterparam vdm = 5m
reset
tran 1p 13.2n 0 1p uic
wrdata demux_timing_small.txt v(vdd) v(div4) v(qe0) v(qe1) v(qe2) v(qe3) v(qo0) v(qo1) v(qo2) v(qo3)
destroy all
alterparam vdm = 150m
reset
tran 1p 13.2n 0 1p uic
wrdata demux_timing_large.txt v(vdd) v(div4) v(qe0) v(qe1) v(qe2) v(qe3) v(qo0) v(qo1) v(qo2) v(qo3)

.endc
.end
