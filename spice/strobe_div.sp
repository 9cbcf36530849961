.subckt strobe_div clk open div2 div4 vdd vss

* clock buffer
Nckinp ckn clk vdd vdd pmos_lvt nfin=3 adej=4.38e-15 pdej=1.83e-07 asej=4.38e-15 psej=1.83e-07 $ only load on the clk pin, about 0.4 fF
Nckinn ckn clk vss vss nmos_lvt nfin=3 adej=4.38e-15 pdej=1.83e-07 asej=4.38e-15 psej=1.83e-07 $ as Nckinp
Nckp ckp ckn vdd vdd pmos_lvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07 $ drives 12 transmission gates, about 1.2 fF
Nckn ckp ckn vss vss nmos_lvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07 $ as Nckp

* open resynchronised on the rising edge
* reset is asserted at once but released on a rising edge, 100 ps before the counter's next falling edge
Nopnp openn open vdd vdd pmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ reset fan-out of one gate
Nopnn openn open vss vss nmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ as Nopnp
Xsync vdd ckp ckn open openn run runn vdd vss strobe_div_flop

* counter, binary on div4 and div2
Xdiv2 next2 ckn ckp run runn count2 next2 vdd vss strobe_div_flop
Xdiv4 next4 ckn ckp run runn count4 count4n vdd vss strobe_div_flop
Ncarap next4 next2 count4n vdd pmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ xor as a mux, count4n passes while count2 is high
Ncaran next4 count2 count4n vss nmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ as Ncarap
Ncarbp next4 count2 count4 vdd pmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ count4 passes while count2 is low
Ncarbn next4 next2 count4 vss nmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ as Ncarbp

* output drivers
Ndiv2p div2 next2 vdd vdd pmos_lvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07 $ two demux select latches and the word logic, about 4 fF
Ndiv2n div2 next2 vss vss nmos_lvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07 $ as Ndiv2p
Ndiv4p div4 count4n vdd vdd pmos_lvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07 $ as Ndiv2p
Ndiv4n div4 count4n vss vss nmos_lvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07 $ as Ndiv2p

Cw_ckn ckn vss {cwire*cap_scale}
Cw_ckp ckp vss {cwire*cap_scale}
Cw_openn openn vss {cwire*cap_scale}
Cw_next4 next4 vss {cwire*cap_scale}
Cw_div2 div2 vss {cwire*cap_scale}
Cw_div4 div4 vss {cwire*cap_scale}
.ends strobe_div

* master-slave flop with asynchronous clear, takes d on the rising edge of ck
.subckt strobe_div_flop d ck ckn clearn clear q qn vdd vss

* master, open while ck is low
Nmtp d ck master vdd pmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ minimum transmission gate
Nmtn d ckn master vss nmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ as Nmtp
Nmnap masterb master vdd vdd pmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ nand with the clear, minimum
Nmnbp masterb clearn vdd vdd pmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ as Nmnap
Nmnan masterb master mstack vss nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ series pair at twice the pmos
Nmnbn mstack clearn vss vss nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ as Nmnan
Nmfip masterf masterb vdd vdd pmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ keeper, minimum
Nmfin masterf masterb vss vss nmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ as Nmfip
Nmfbp masterf ckn master vdd pmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ keeper gate, closed while ck is low
Nmfbn masterf ck master vss nmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ as Nmfbp

* slave, open while ck is high
Nstp masterb ckn slave vdd pmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ minimum transmission gate
Nstn masterb ck slave vss nmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ as Nstp
Nsnap sstack slave vdd vdd pmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ nor with the clear, series pmos at twice the nmos
Nsnbp q clear sstack vdd pmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ as Nsnap
Nsnan q slave vss vss nmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ minimum
Nsnbn q clear vss vss nmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ as Nsnan
Nsfip qn q vdd vdd pmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ drives the keeper, the next state and the output driver
Nsfin qn q vss vss nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ as Nsfip
Nsfbp qn ck slave vdd pmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ keeper gate, closed while ck is high
Nsfbn qn ckn slave vss nmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ as Nsfbp

Cw_master master vss {cwire*cap_scale}
Cw_masterb masterb vss {cwire*cap_scale}
Cw_mstack mstack vss {cwire*cap_scale}
Cw_masterf masterf vss {cwire*cap_scale}
Cw_slave slave vss {cwire*cap_scale}
Cw_sstack sstack vss {cwire*cap_scale}
Cw_q q vss {cwire*cap_scale}
Cw_qn qn vss {cwire*cap_scale}
.ends strobe_div_flop
