.subckt strobe_gate inp inn gate_en clk open vdd vss

* true side amplifier
Nta tail_a vdd vss vss nmos_lvt nfin=3 adej=4.38e-15 pdej=1.83e-07 asej=4.38e-15 psej=1.83e-07 $ gate at vdd, about 51 uA at tt at the DQS receiver's 0.40 V common mode
Nia mirror_a inp tail_a vss nmos_slvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07 $ about 26 uA a side at tt, small load on the receiver
Nja amp_a inn tail_a vss nmos_slvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07 $ matches nia
Npma mirror_a mirror_a vdd vdd pmos_slvt nfin=3 adej=4.38e-15 pdej=1.83e-07 asej=4.38e-15 psej=1.83e-07 $ diode, holds the pair drains near 0.34 V at tt
Npoa amp_a mirror_a vdd vdd pmos_slvt nfin=3 adej=4.38e-15 pdej=1.83e-07 asej=4.38e-15 psej=1.83e-07 $ mirrors npma

* complement side amplifier
Ntb tail_b vdd vss vss nmos_lvt nfin=3 adej=4.38e-15 pdej=1.83e-07 asej=4.38e-15 psej=1.83e-07 $ as nta
Nib mirror_b inn tail_b vss nmos_slvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07 $ as nia
Njb amp_b inp tail_b vss nmos_slvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07 $ as nja
Npmb mirror_b mirror_b vdd vdd pmos_slvt nfin=3 adej=4.38e-15 pdej=1.83e-07 asej=4.38e-15 psej=1.83e-07 $ as npma
Npob amp_b mirror_b vdd vdd pmos_slvt nfin=3 adej=4.38e-15 pdej=1.83e-07 asej=4.38e-15 psej=1.83e-07 $ as npoa

* restoring inverters and crossing trim
Nra strobe_n amp_a vss vss nmos_slvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ threshold near the amplifier mid-swing
Npra strobe_n amp_a vdd vdd pmos_slvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ as nra
Nrb strobe_p amp_b vss vss nmos_slvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ as nra
Nprb strobe_p amp_b vdd vdd pmos_slvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ as nra
Nxa strobe_n strobe_p vss vss nmos_slvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ weak, pulls the crossing to mid-rail
Npxa strobe_n strobe_p vdd vdd pmos_slvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ as nxa
Nxb strobe_p strobe_n vss vss nmos_slvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ as nxa
Npxb strobe_p strobe_n vdd vdd pmos_slvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ as nxa

* enable latch, transparent only while both the early and the late strobe are low
Nei enable_n gate_en vss vss nmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ static input, minimum size
Npei enable_n gate_en vdd vdd pmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ as nei
Nle pass strobe_n enable_n vss nmos_slvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ shuts on the early rising strobe, ahead of late3
Nple pass strobe_p enable_n vdd pmos_slvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ as nle
Nll shut late3 pass vss nmos_slvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ opens on late4 falling, after late3 holds clk low
Npll shut late4 pass vdd pmos_slvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ as nll
Nhe shut strobe_p held vss nmos_slvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ hold while the early strobe is high
Nphe shut strobe_n held vdd pmos_slvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ as nhe
Nhl shut late4 held vss nmos_slvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ hold while the late strobe is high
Nphl shut late3 held vdd pmos_slvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ as nhl
Nlo open_fb shut vss vss nmos_slvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ latch loop
Nplo open_fb shut vdd vdd pmos_slvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ as nlo
Nlf held open_fb vss vss nmos_slvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ feedback inverter
Nplf held open_fb vdd vdd pmos_slvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ as nlf
Noo open shut vss vss nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ drives the divider input
Npoo open shut vdd vdd pmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ as noo

* late strobe, three inverters after the early one
Nd1 late1 strobe_p vss vss nmos_slvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ delay past the latch closing
Npd1 late1 strobe_p vdd vdd pmos_slvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ as nd1
Nd2 late2 late1 vss vss nmos_slvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ as nd1
Npd2 late2 late1 vdd vdd pmos_slvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ as nd1
Nd3 late3 late2 vss vss nmos_slvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ as nd1
Npd3 late3 late2 vdd vdd pmos_slvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ as nd1
Nd4 late4 late3 vss vss nmos_slvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ latch clock only
Npd4 late4 late3 vdd vdd pmos_slvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ as nd4

* clk is high only with the strobe high and the latch open
Ng1 clk late3 vss vss nmos_slvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ nor, drives the 2-fin quarter chain input
Ng2 clk shut vss vss nmos_slvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ as ng1
Npg1 gate_mid late3 vdd vdd pmos_slvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07 $ series pair, twice the nmos for equal edges
Npg2 clk shut gate_mid vdd pmos_slvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07 $ as npg1

* wire loads
Cw_tail_a tail_a vss {cwire*cap_scale}
Cw_mirror_a mirror_a vss {cwire*cap_scale}
Cw_amp_a amp_a vss {cwire*cap_scale}
Cw_tail_b tail_b vss {cwire*cap_scale}
Cw_mirror_b mirror_b vss {cwire*cap_scale}
Cw_amp_b amp_b vss {cwire*cap_scale}
Cw_strobe_n strobe_n vss {cwire*cap_scale}
Cw_strobe_p strobe_p vss {cwire*cap_scale}
Cw_enable_n enable_n vss {cwire*cap_scale}
Cw_pass pass vss {cwire*cap_scale}
Cw_shut shut vss {cwire*cap_scale}
Cw_held held vss {cwire*cap_scale}
Cw_open_fb open_fb vss {cwire*cap_scale}
Cw_late1 late1 vss {cwire*cap_scale}
Cw_late2 late2 vss {cwire*cap_scale}
Cw_late3 late3 vss {cwire*cap_scale}
Cw_late4 late4 vss {cwire*cap_scale}
Cw_gate_mid gate_mid vss {cwire*cap_scale}
Cw_clk clk vss {cwire*cap_scale}
Cw_open open vss {cwire*cap_scale}
.ends strobe_gate
