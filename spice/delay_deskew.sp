.subckt delay_deskew in clk clkb code5 code4 code3 code2 code1 code0 vdd vss

* code complements
Nccode5 code5_n code5 vss vss nmos_lvt nfin=1 $ static, minimum size
Npccode5 code5_n code5 vdd vdd pmos_lvt nfin=1 $ as nccode5
Nccode4 code4_n code4 vss vss nmos_lvt nfin=1 $ static, minimum size
Npccode4 code4_n code4 vdd vdd pmos_lvt nfin=1 $ as nccode4
Nccode3 code3_n code3 vss vss nmos_lvt nfin=1 $ static, minimum size
Npccode3 code3_n code3 vdd vdd pmos_lvt nfin=1 $ as nccode3
Nccode2 code2_n code2 vss vss nmos_lvt nfin=1 $ static, minimum size
Npccode2 code2_n code2 vdd vdd pmos_lvt nfin=1 $ as nccode2
Nccode1 code1_n code1 vss vss nmos_lvt nfin=1 $ static, minimum size
Npccode1 code1_n code1 vdd vdd pmos_lvt nfin=1 $ as nccode1
Nccode0 code0_n code0 vss vss nmos_lvt nfin=1 $ static, minimum size
Npccode0 code0_n code0 vdd vdd pmos_lvt nfin=1 $ as nccode0

* chain
Ni1 stage1 in vss vss nmos_slvt nfin=2 $ as the quarter chain, equal edges at ss 125 C
Npi1 stage1 in vdd vdd pmos_slvt nfin=3 $ as ni1
Ni2 stage2 stage1 vss vss nmos_slvt nfin=2 $ as ni1
Npi2 stage2 stage1 vdd vdd pmos_slvt nfin=3 $ as ni1
Ni3 stage3 stage2 vss vss nmos_slvt nfin=2 $ as ni1
Npi3 stage3 stage2 vdd vdd pmos_slvt nfin=3 $ as ni1
Ni4 stage4 stage3 vss vss nmos_slvt nfin=2 $ as ni1
Npi4 stage4 stage3 vdd vdd pmos_slvt nfin=3 $ as ni1
Ni5 stage5 stage4 vss vss nmos_slvt nfin=2 $ as ni1
Npi5 stage5 stage4 vdd vdd pmos_slvt nfin=3 $ as ni1
Ni6 stage6 stage5 vss vss nmos_slvt nfin=2 $ as ni1
Npi6 stage6 stage5 vdd vdd pmos_slvt nfin=3 $ as ni1

* switched loads
Ns1code5 load1_code5 code5 stage1 vss nmos_slvt nfin=3 $ on resistance a third of the inverter's
Nps1code5 load1_code5 code5_n stage1 vdd pmos_slvt nfin=3 $ as ns1code5
Nm1code5 vss load1_code5 vss vss nmos_lvt nfin=13 $ 35 LSB over six stages, 2 LSB above codes 0 to 31 so the MSB step stays positive
Npm1code5 vdd load1_code5 vdd vdd pmos_lvt nfin=13 $ as nm1code5
Nk1code5 load1_code5 code5_n vss vss nmos_lvt nfin=1 $ holds the idle load at vss, a floating load stalls the operating point
Ns1code4 load1_code4 code4 stage1 vss nmos_slvt nfin=3 $ on resistance a third of the inverter's
Nps1code4 load1_code4 code4_n stage1 vdd pmos_slvt nfin=3 $ as ns1code4
Nm1code4 vss load1_code4 vss vss nmos_lvt nfin=3 $ 17.5 LSB, 2 LSB above codes 0 to 15
Npm1code4 vdd load1_code4 vdd vdd pmos_lvt nfin=3 $ as nm1code4
Nk1code4 load1_code4 code4_n vss vss nmos_lvt nfin=1 $ holds the idle load at vss, a floating load stalls the operating point
Ns2code5 load2_code5 code5 stage2 vss nmos_slvt nfin=3 $ as ns1code5
Nps2code5 load2_code5 code5_n stage2 vdd pmos_slvt nfin=3 $ as ns2code5
Nm2code5 vss load2_code5 vss vss nmos_lvt nfin=13 $ as nm1code5
Npm2code5 vdd load2_code5 vdd vdd pmos_lvt nfin=13 $ as nm2code5
Nk2code5 load2_code5 code5_n vss vss nmos_lvt nfin=1 $ as nk1code5
Ns2code4 load2_code4 code4 stage2 vss nmos_slvt nfin=3 $ as ns1code4
Nps2code4 load2_code4 code4_n stage2 vdd pmos_slvt nfin=3 $ as ns2code4
Nm2code4 vss load2_code4 vss vss nmos_lvt nfin=3 $ as nm1code4
Npm2code4 vdd load2_code4 vdd vdd pmos_lvt nfin=3 $ as nm2code4
Nk2code4 load2_code4 code4_n vss vss nmos_lvt nfin=1 $ as nk1code4
Ns3code5 load3_code5 code5 stage3 vss nmos_slvt nfin=3 $ as ns1code5
Nps3code5 load3_code5 code5_n stage3 vdd pmos_slvt nfin=3 $ as ns3code5
Nm3code5 vss load3_code5 vss vss nmos_lvt nfin=12 $ trimmed for the code weight
Npm3code5 vdd load3_code5 vdd vdd pmos_lvt nfin=12 $ as nm3code5
Nk3code5 load3_code5 code5_n vss vss nmos_lvt nfin=1 $ as nk1code5
Ns3code4 load3_code4 code4 stage3 vss nmos_slvt nfin=3 $ as ns1code4
Nps3code4 load3_code4 code4_n stage3 vdd pmos_slvt nfin=3 $ as ns3code4
Nm3code4 vss load3_code4 vss vss nmos_lvt nfin=3 $ as nm1code4
Npm3code4 vdd load3_code4 vdd vdd pmos_lvt nfin=3 $ as nm3code4
Nk3code4 load3_code4 code4_n vss vss nmos_lvt nfin=1 $ as nk1code4
Ns4code5 load4_code5 code5 stage4 vss nmos_slvt nfin=3 $ as ns1code5
Nps4code5 load4_code5 code5_n stage4 vdd pmos_slvt nfin=3 $ as ns4code5
Nm4code5 vss load4_code5 vss vss nmos_lvt nfin=12 $ trimmed for the code weight
Npm4code5 vdd load4_code5 vdd vdd pmos_lvt nfin=12 $ as nm4code5
Nk4code5 load4_code5 code5_n vss vss nmos_lvt nfin=1 $ as nk1code5
Ns4code4 load4_code4 code4 stage4 vss nmos_slvt nfin=3 $ as ns1code4
Nps4code4 load4_code4 code4_n stage4 vdd pmos_slvt nfin=3 $ as ns4code4
Nm4code4 vss load4_code4 vss vss nmos_lvt nfin=3 $ as nm1code4
Npm4code4 vdd load4_code4 vdd vdd pmos_lvt nfin=3 $ as nm4code4
Nk4code4 load4_code4 code4_n vss vss nmos_lvt nfin=1 $ as nk1code4
Ns5code5 load5_code5 code5 stage5 vss nmos_slvt nfin=3 $ as ns1code5
Nps5code5 load5_code5 code5_n stage5 vdd pmos_slvt nfin=3 $ as ns5code5
Nm5code5 vss load5_code5 vss vss nmos_lvt nfin=13 $ as nm1code5
Npm5code5 vdd load5_code5 vdd vdd pmos_lvt nfin=13 $ as nm5code5
Nk5code5 load5_code5 code5_n vss vss nmos_lvt nfin=1 $ as nk1code5
Ns5code4 load5_code4 code4 stage5 vss nmos_slvt nfin=3 $ as ns1code4
Nps5code4 load5_code4 code4_n stage5 vdd pmos_slvt nfin=3 $ as ns5code4
Nm5code4 vss load5_code4 vss vss nmos_lvt nfin=3 $ as nm1code4
Npm5code4 vdd load5_code4 vdd vdd pmos_lvt nfin=3 $ as nm5code4
Nk5code4 load5_code4 code4_n vss vss nmos_lvt nfin=1 $ as nk1code4
Ns6code5 load6_code5 code5 stage6 vss nmos_slvt nfin=3 $ as ns1code5
Nps6code5 load6_code5 code5_n stage6 vdd pmos_slvt nfin=3 $ as ns6code5
Nm6code5 vss load6_code5 vss vss nmos_lvt nfin=13 $ as nm1code5
Npm6code5 vdd load6_code5 vdd vdd pmos_lvt nfin=13 $ as nm6code5
Nk6code5 load6_code5 code5_n vss vss nmos_lvt nfin=1 $ as nk1code5
Ns6code4 load6_code4 code4 stage6 vss nmos_slvt nfin=3 $ as ns1code4
Nps6code4 load6_code4 code4_n stage6 vdd pmos_slvt nfin=3 $ as ns6code4
Nm6code4 vss load6_code4 vss vss nmos_lvt nfin=3 $ as nm1code4
Npm6code4 vdd load6_code4 vdd vdd pmos_lvt nfin=3 $ as nm6code4
Nk6code4 load6_code4 code4_n vss vss nmos_lvt nfin=1 $ as nk1code4
Ns5code3 load5_code3 code3 stage5 vss nmos_slvt nfin=2 $ sized with its load, keeps the load in reach within the edge
Nps5code3 load5_code3 code3_n stage5 vdd pmos_slvt nfin=2 $ as ns5code3
Nm5code3 vss load5_code3 vss vss nmos_lvt nfin=9 $ 8.5 LSB, on the last two stages to cancel the edge bias
Npm5code3 vdd load5_code3 vdd vdd pmos_lvt nfin=9 $ as nm5code3
Nk5code3 load5_code3 code3_n vss vss nmos_lvt nfin=1 $ holds the idle load at vss, a floating load stalls the operating point
Ns5code2 load5_code2 code2 stage5 vss nmos_slvt nfin=1 $ minimum, its load is a few fins
Nps5code2 load5_code2 code2_n stage5 vdd pmos_slvt nfin=1 $ as ns5code2
Nm5code2 vss load5_code2 vss vss nmos_lvt nfin=4 $ 4 LSB
Npm5code2 vdd load5_code2 vdd vdd pmos_lvt nfin=4 $ as nm5code2
Nk5code2 load5_code2 code2_n vss vss nmos_lvt nfin=1 $ holds the idle load at vss, a floating load stalls the operating point
Ns5code1 load5_code1 code1 stage5 vss nmos_slvt nfin=1 $ minimum, the switch and the net's wire are the whole 2 LSB load
Nps5code1 load5_code1 code1_n stage5 vdd pmos_slvt nfin=1 $ as ns5code1
Nk5code1 load5_code1 code1_n vss vss nmos_lvt nfin=1 $ holds the idle load at vss, a floating load stalls the operating point
Ns6code3 load6_code3 code3 stage6 vss nmos_slvt nfin=2 $ as ns5code3
Nps6code3 load6_code3 code3_n stage6 vdd pmos_slvt nfin=2 $ as ns6code3
Nm6code3 vss load6_code3 vss vss nmos_lvt nfin=10 $ trimmed for the code weight
Npm6code3 vdd load6_code3 vdd vdd pmos_lvt nfin=10 $ as nm6code3
Nk6code3 load6_code3 code3_n vss vss nmos_lvt nfin=1 $ as nk5code3
Ns6code2 load6_code2 code2 stage6 vss nmos_slvt nfin=1 $ as ns5code2
Nps6code2 load6_code2 code2_n stage6 vdd pmos_slvt nfin=1 $ as ns6code2
Nm6code2 vss load6_code2 vss vss nmos_lvt nfin=4 $ as nm5code2
Npm6code2 vdd load6_code2 vdd vdd pmos_lvt nfin=4 $ as nm6code2
Nk6code2 load6_code2 code2_n vss vss nmos_lvt nfin=1 $ as nk5code2
Ns6code1 load6_code1 code1 stage6 vss nmos_slvt nfin=1 $ as ns5code1
Nps6code1 load6_code1 code1_n stage6 vdd pmos_slvt nfin=1 $ as ns6code1
Nk6code1 load6_code1 code1_n vss vss nmos_lvt nfin=1 $ as nk5code1
Ns6code0 load6_code0 code0 stage6 vss nmos_slvt nfin=1 $ minimum, the switch and the net's wire are the 1 LSB load, about 1 ps at tt
Nps6code0 load6_code0 code0_n stage6 vdd pmos_slvt nfin=1 $ as ns6code0
Nk6code0 load6_code0 code0_n vss vss nmos_lvt nfin=1 $ holds the idle load at vss, a floating load stalls the operating point

* edge restoring pair
Nr1 restore1 stage6 vss vss nmos_slvt nfin=2 $ unloaded, sharpens the edges ahead of the split
Npr1 restore1 stage6 vdd vdd pmos_slvt nfin=3 $ as nr1
Nr2 restore2 restore1 vss vss nmos_slvt nfin=2 $ as nr1
Npr2 restore2 restore1 vdd vdd pmos_slvt nfin=3 $ as nr1

* complementary driver
Nt1 clk_mid restore2 vss vss nmos_slvt nfin=2 $ clk side, one inversion
Npt1 clk_mid restore2 vdd vdd pmos_slvt nfin=4 $ strong pullup, trimmed with the outputs for the clk to clkb crossing
Nf1 clkb_mid vdd restore2 vss nmos_slvt nfin=2 $ always-on pass gate in place of the inversion, 2 fins match the clk side delay
Npf1 clkb_mid vss restore2 vdd pmos_slvt nfin=2 $ as nf1
Nt2 clk clk_mid vss vss nmos_slvt nfin=7 $ 8 fF of sampler, demux and divider, about 12 ps at tt
Npt2 clk clk_mid vdd vdd pmos_slvt nfin=9 $ ratio trimmed for the crossing at every corner
Nf2 clkb clkb_mid vss vss nmos_slvt nfin=7 $ matches nt2 on the 8 fF clkb load
Npf2 clkb clkb_mid vdd vdd pmos_slvt nfin=9 $ as nt2

* wire loads
Cw_code5_n code5_n vss {cwire*cap_scale}
Cw_code4_n code4_n vss {cwire*cap_scale}
Cw_code3_n code3_n vss {cwire*cap_scale}
Cw_code2_n code2_n vss {cwire*cap_scale}
Cw_code1_n code1_n vss {cwire*cap_scale}
Cw_code0_n code0_n vss {cwire*cap_scale}
Cw_stage1 stage1 vss {cwire*cap_scale}
Cw_stage2 stage2 vss {cwire*cap_scale}
Cw_stage3 stage3 vss {cwire*cap_scale}
Cw_stage4 stage4 vss {cwire*cap_scale}
Cw_stage5 stage5 vss {cwire*cap_scale}
Cw_stage6 stage6 vss {cwire*cap_scale}
Cw_load1_code5 load1_code5 vss {cwire*cap_scale}
Cw_load1_code4 load1_code4 vss {cwire*cap_scale}
Cw_load2_code5 load2_code5 vss {cwire*cap_scale}
Cw_load2_code4 load2_code4 vss {cwire*cap_scale}
Cw_load3_code5 load3_code5 vss {cwire*cap_scale}
Cw_load3_code4 load3_code4 vss {cwire*cap_scale}
Cw_load4_code5 load4_code5 vss {cwire*cap_scale}
Cw_load4_code4 load4_code4 vss {cwire*cap_scale}
Cw_load5_code5 load5_code5 vss {cwire*cap_scale}
Cw_load5_code4 load5_code4 vss {cwire*cap_scale}
Cw_load6_code5 load6_code5 vss {cwire*cap_scale}
Cw_load6_code4 load6_code4 vss {cwire*cap_scale}
Cw_load5_code3 load5_code3 vss {cwire*cap_scale}
Cw_load5_code2 load5_code2 vss {cwire*cap_scale}
Cw_load5_code1 load5_code1 vss {cwire*cap_scale}
Cw_load6_code3 load6_code3 vss {cwire*cap_scale}
Cw_load6_code2 load6_code2 vss {cwire*cap_scale}
Cw_load6_code1 load6_code1 vss {cwire*cap_scale}
Cw_load6_code0 load6_code0 vss {cwire*cap_scale}
Cw_restore1 restore1 vss {cwire*cap_scale}
Cw_restore2 restore2 vss {cwire*cap_scale}
Cw_clk_mid clk_mid vss {cwire*cap_scale}
Cw_clkb_mid clkb_mid vss {cwire*cap_scale}
Cw_clk clk vss {cwire*cap_scale}
Cw_clkb clkb vss {cwire*cap_scale}
.ends delay_deskew
