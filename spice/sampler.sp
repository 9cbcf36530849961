.subckt sampler inp inn clk q qb vdd vss

* input pair and tail
Ntail tail clk vss vss nmos_lvt nfin=40 adej=5.84e-14 pdej=2.44e-06 asej=5.84e-14 psej=2.44e-06 $ twice the 16-fin cut, so the larger pair decides no later
Ninp xp inp tail vss nmos_lvt nfin=80 adej=1.168e-13 pdej=4.88e-06 asej=1.168e-13 psej=4.88e-06 $ 3.5 mV sigma a device, 4.9 of the 6 mV input-referred sigma
Ninn xn inn tail vss nmos_lvt nfin=80 adej=1.168e-13 pdej=4.88e-06 asej=1.168e-13 psej=4.88e-06 $ matched to Ninp

* regenerative pair
Nlatp outm outp xp vss nmos_lvt nfin=24 adej=3.504e-14 pdej=1.464e-06 asej=3.504e-14 psej=1.464e-06 $ a shift here moves the trip by 0.27 of itself at ss, 2.4 mV sigma
Nlatn outp outm xn vss nmos_lvt nfin=24 adej=3.504e-14 pdej=1.464e-06 asej=3.504e-14 psej=1.464e-06 $ matched to Nlatp
Nloadm outm outp vdd vdd pmos_lvt nfin=8 adej=1.168e-14 pdej=4.88e-07 asej=1.168e-14 psej=4.88e-07 $ a shift here moves the trip by under 0.03 of itself, so kept small
Nloadp outp outm vdd vdd pmos_lvt nfin=8 adej=1.168e-14 pdej=4.88e-07 asej=1.168e-14 psej=4.88e-07 $ matched to Nloadm

* reset
Nrstm outm clk vdd vdd pmos_lvt nfin=6 adej=8.76e-15 pdej=3.66e-07 asej=8.76e-15 psej=3.66e-07 $ outputs back to 80% within 45 ps at ss, under half the low phase
Nrstp outp clk vdd vdd pmos_lvt nfin=6 adej=8.76e-15 pdej=3.66e-07 asej=8.76e-15 psej=3.66e-07 $ matched to Nrstm
Nrsxp xp clk vdd vdd pmos_lvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07 $ pair drains back to 80% within 53 ps at ss
Nrsxn xn clk vdd vdd pmos_lvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07 $ matched to Nrsxp

* output buffers
Nbufmp setm outm vdd vdd pmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ isolates outm from the sr latch state
Nbufmn setm outm vss vss nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ as Nbufmp
Nbufpp reset outp vdd vdd pmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ matched to Nbufmp
Nbufpn reset outp vss vss nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ matched to Nbufmn

* sr latch, setm rises when inp is above inn
Nqup1 q1 reset vdd vdd pmos_lvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07 $ nor stack, drives the demux data line
Nqup2 q qb q1 vdd pmos_lvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07 $ as Nqup1
Nqdn1 q reset vss vss nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ half the pmos stack
Nqdn2 q qb vss vss nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ as Nqdn1
Nqbup1 qb1 setm vdd vdd pmos_lvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07 $ mirror of the q side
Nqbup2 qb q qb1 vdd pmos_lvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07 $ as Nqbup1
Nqbdn1 qb setm vss vss nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ as Nqdn1
Nqbdn2 qb q vss vss nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ as Nqdn1

Cw_tail tail vss {cwire*cap_scale}
Cw_xp xp vss {cwire*cap_scale}
Cw_xn xn vss {cwire*cap_scale}
Cw_outm outm vss {cwire*cap_scale}
Cw_outp outp vss {cwire*cap_scale}
Cw_setm setm vss {cwire*cap_scale}
Cw_reset reset vss {cwire*cap_scale}
Cw_q1 q1 vss {cwire*cap_scale}
Cw_qb1 qb1 vss {cwire*cap_scale}
Cw_q q vss {cwire*cap_scale}
Cw_qb qb vss {cwire*cap_scale}
.ends sampler
