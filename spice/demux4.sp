.subckt demux4 d clk div2 div4 q3 q2 q1 q0 vdd vss

* clock buffer
Nckinp ckn clk vdd vdd pmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ only load on the clk pin, about 0.25 fF
Nckinn ckn clk vss vss nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ as Nckinp
Nckp ckp ckn vdd vdd pmos_lvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07 $ drives four nand3 inputs and four gates, about 1 fF
Nckn ckp ckn vss vss nmos_lvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07 $ as Nckp

* slot select, taken on the rising edge of clk
* the divider moves on the falling edge of the strobe, so both instances take the same state for the two
* bits of one strobe cycle
Xsel2 div2 ckp ckn sel2 sel2n vdd vss demux4_select
Xsel4 div4 ckp ckn sel4 sel4n vdd vss demux4_select

* slot enables, high while clk is high
Xen0 ckp sel4n sel2n enable0 enable0n vdd vss demux4_enable
Xen1 ckp sel4n sel2 enable1 enable1n vdd vss demux4_enable
Xen2 ckp sel4 sel2n enable2 enable2n vdd vss demux4_enable
Xen3 ckp sel4 sel2 enable3 enable3n vdd vss demux4_enable

* slot latches
Xslot0 d enable0 enable0n q0 vdd vss demux4_latch
Xslot1 d enable1 enable1n q1 vdd vss demux4_latch
Xslot2 d enable2 enable2n q2 vdd vss demux4_latch
Xslot3 d enable3 enable3n q3 vdd vss demux4_latch

Cw_ckn ckn vss {cwire*cap_scale}
Cw_ckp ckp vss {cwire*cap_scale}
.ends demux4

* select latch, open while ck is low
.subckt demux4_select in ck ckn sel seln vdd vss
Nintp in ck node vdd pmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ minimum transmission gate
Nintn in ckn node vss nmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ as Nintp
Ninvap seln node vdd vdd pmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ drives two nand3 inputs
Ninvan seln node vss vss nmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ as Ninvap
Ninvbp sel seln vdd vdd pmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ two nand3 inputs and the keeper
Ninvbn sel seln vss vss nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ as Ninvbp
Nkeepp sel ckn node vdd pmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ keeper gate, closed while ck is low
Nkeepn sel ck node vss nmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ as Nkeepp
Cw_node node vss {cwire*cap_scale}
Cw_sel sel vss {cwire*cap_scale}
Cw_seln seln vss {cwire*cap_scale}
.ends demux4_select

* slot enable, and of the clock and two selects
.subckt demux4_enable ck a b enable enablen vdd vss
Nnap enablen ck vdd vdd pmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ nand3, parallel pmos at minimum
Nnbp enablen a vdd vdd pmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ as Nnap
Nncp enablen b vdd vdd pmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ as Nnap
Nnan enablen ck stack1 vss nmos_lvt nfin=3 adej=4.38e-15 pdej=1.83e-07 asej=4.38e-15 psej=1.83e-07 $ three in series at three times the pmos
Nnbn stack1 a stack2 vss nmos_lvt nfin=3 adej=4.38e-15 pdej=1.83e-07 asej=4.38e-15 psej=1.83e-07 $ as Nnan
Nncn stack2 b vss vss nmos_lvt nfin=3 adej=4.38e-15 pdej=1.83e-07 asej=4.38e-15 psej=1.83e-07 $ as Nnan
Ninvp enable enablen vdd vdd pmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ drives one transmission gate pair
Ninvn enable enablen vss vss nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ as Ninvp
Cw_stack1 stack1 vss {cwire*cap_scale}
Cw_stack2 stack2 vss {cwire*cap_scale}
Cw_enable enable vss {cwire*cap_scale}
Cw_enablen enablen vss {cwire*cap_scale}
.ends demux4_enable

* slot latch, open while enable is high
.subckt demux4_latch d enable enablen q vdd vss
Nintp d enablen node vdd pmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ passes the bit within the half cycle
Nintn d enable node vss nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ as Nintp
Ninvap qn node vdd vdd pmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ minimum
Ninvan qn node vss vss nmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ as Ninvap
Ninvbp q qn vdd vdd pmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ drives a logic flop input and wire, about 1.5 fF
Ninvbn q qn vss vss nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ as Ninvbp
Nkeepp q enable node vdd pmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ keeper gate, closed while enable is high
Nkeepn q enablen node vss nmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ as Nkeepp
Cw_node node vss {cwire*cap_scale}
Cw_qn qn vss {cwire*cap_scale}
Cw_q q vss {cwire*cap_scale}
.ends demux4_latch
