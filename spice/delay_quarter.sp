.subckt delay_quarter in out q2 q1 q0 vdd vss

* code complements
Ncq2 q2_n q2 vss vss nmos_lvt nfin=1 $ static, minimum size
Npcq2 q2_n q2 vdd vdd pmos_lvt nfin=1 $ as ncq2
Ncq1 q1_n q1 vss vss nmos_lvt nfin=1 $ static, minimum size
Npcq1 q1_n q1 vdd vdd pmos_lvt nfin=1 $ as ncq1
Ncq0 q0_n q0 vss vss nmos_lvt nfin=1 $ static, minimum size
Npcq0 q0_n q0 vdd vdd pmos_lvt nfin=1 $ as ncq0

* chain
Ni1 stage1 in vss vss nmos_slvt nfin=2 $ p 3 to n 2 keeps rise and fall equal at ss 125 C, so the duty holds along the chain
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
Ni7 stage7 stage6 vss vss nmos_slvt nfin=2 $ as ni1
Npi7 stage7 stage6 vdd vdd pmos_slvt nfin=3 $ as ni1
Ni8 stage8 stage7 vss vss nmos_slvt nfin=2 $ as ni1
Npi8 stage8 stage7 vdd vdd pmos_slvt nfin=3 $ as ni1
Ni9 stage9 stage8 vss vss nmos_slvt nfin=2 $ as ni1
Npi9 stage9 stage8 vdd vdd pmos_slvt nfin=3 $ as ni1
Ni10 stage10 stage9 vss vss nmos_slvt nfin=2 $ as ni1
Npi10 stage10 stage9 vdd vdd pmos_slvt nfin=3 $ as ni1
Ni11 stage11 stage10 vss vss nmos_slvt nfin=2 $ as ni1
Npi11 stage11 stage10 vdd vdd pmos_slvt nfin=3 $ as ni1
Ni12 stage12 stage11 vss vss nmos_slvt nfin=2 $ as ni1
Npi12 stage12 stage11 vdd vdd pmos_slvt nfin=3 $ as ni1
Ni13 stage13 stage12 vss vss nmos_slvt nfin=2 $ as ni1
Npi13 stage13 stage12 vdd vdd pmos_slvt nfin=3 $ as ni1
Ni14 stage14 stage13 vss vss nmos_slvt nfin=2 $ as ni1
Npi14 stage14 stage13 vdd vdd pmos_slvt nfin=3 $ as ni1
Ni15 stage15 stage14 vss vss nmos_slvt nfin=2 $ as ni1
Npi15 stage15 stage14 vdd vdd pmos_slvt nfin=3 $ as ni1
Ni16 out stage15 vss vss nmos_slvt nfin=2 $ as ni1
Npi16 out stage15 vdd vdd pmos_slvt nfin=3 $ as ni1

* switched loads
Ns1q2 load1_q2 q2 stage1 vss nmos_slvt nfin=3 $ on resistance a third of the inverter's
Nps1q2 load1_q2 q2_n stage1 vdd pmos_slvt nfin=3 $ as ns1q2
Nm1q2 vss load1_q2 vss vss nmos_lvt nfin=26 $ gate pair, flat over the swing and tracking the chain, 12.5 ps a stage at tt
Npm1q2 vdd load1_q2 vdd vdd pmos_lvt nfin=26 $ as nm1q2
Nk1q2 load1_q2 q2_n vss vss nmos_lvt nfin=1 $ holds the idle load at vss, a floating load stalls the operating point
Ns2q2 load2_q2 q2 stage2 vss nmos_slvt nfin=3 $ as ns1q2
Nps2q2 load2_q2 q2_n stage2 vdd pmos_slvt nfin=3 $ as ns2q2
Nm2q2 vss load2_q2 vss vss nmos_lvt nfin=26 $ as nm1q2
Npm2q2 vdd load2_q2 vdd vdd pmos_lvt nfin=26 $ as nm2q2
Nk2q2 load2_q2 q2_n vss vss nmos_lvt nfin=1 $ as nk1q2
Ns3q2 load3_q2 q2 stage3 vss nmos_slvt nfin=3 $ as ns1q2
Nps3q2 load3_q2 q2_n stage3 vdd pmos_slvt nfin=3 $ as ns3q2
Nm3q2 vss load3_q2 vss vss nmos_lvt nfin=26 $ as nm1q2
Npm3q2 vdd load3_q2 vdd vdd pmos_lvt nfin=26 $ as nm3q2
Nk3q2 load3_q2 q2_n vss vss nmos_lvt nfin=1 $ as nk1q2
Ns4q2 load4_q2 q2 stage4 vss nmos_slvt nfin=3 $ as ns1q2
Nps4q2 load4_q2 q2_n stage4 vdd pmos_slvt nfin=3 $ as ns4q2
Nm4q2 vss load4_q2 vss vss nmos_lvt nfin=26 $ as nm1q2
Npm4q2 vdd load4_q2 vdd vdd pmos_lvt nfin=26 $ as nm4q2
Nk4q2 load4_q2 q2_n vss vss nmos_lvt nfin=1 $ as nk1q2
Ns5q2 load5_q2 q2 stage5 vss nmos_slvt nfin=3 $ as ns1q2
Nps5q2 load5_q2 q2_n stage5 vdd pmos_slvt nfin=3 $ as ns5q2
Nm5q2 vss load5_q2 vss vss nmos_lvt nfin=26 $ as nm1q2
Npm5q2 vdd load5_q2 vdd vdd pmos_lvt nfin=26 $ as nm5q2
Nk5q2 load5_q2 q2_n vss vss nmos_lvt nfin=1 $ as nk1q2
Ns6q2 load6_q2 q2 stage6 vss nmos_slvt nfin=3 $ as ns1q2
Nps6q2 load6_q2 q2_n stage6 vdd pmos_slvt nfin=3 $ as ns6q2
Nm6q2 vss load6_q2 vss vss nmos_lvt nfin=26 $ as nm1q2
Npm6q2 vdd load6_q2 vdd vdd pmos_lvt nfin=26 $ as nm6q2
Nk6q2 load6_q2 q2_n vss vss nmos_lvt nfin=1 $ as nk1q2
Ns7q2 load7_q2 q2 stage7 vss nmos_slvt nfin=3 $ as ns1q2
Nps7q2 load7_q2 q2_n stage7 vdd pmos_slvt nfin=3 $ as ns7q2
Nm7q2 vss load7_q2 vss vss nmos_lvt nfin=26 $ as nm1q2
Npm7q2 vdd load7_q2 vdd vdd pmos_lvt nfin=26 $ as nm7q2
Nk7q2 load7_q2 q2_n vss vss nmos_lvt nfin=1 $ as nk1q2
Ns8q2 load8_q2 q2 stage8 vss nmos_slvt nfin=3 $ as ns1q2
Nps8q2 load8_q2 q2_n stage8 vdd pmos_slvt nfin=3 $ as ns8q2
Nm8q2 vss load8_q2 vss vss nmos_lvt nfin=26 $ as nm1q2
Npm8q2 vdd load8_q2 vdd vdd pmos_lvt nfin=26 $ as nm8q2
Nk8q2 load8_q2 q2_n vss vss nmos_lvt nfin=1 $ as nk1q2
Ns9q1 load9_q1 q1 stage9 vss nmos_slvt nfin=3 $ on resistance a third of the inverter's
Nps9q1 load9_q1 q1_n stage9 vdd pmos_slvt nfin=3 $ as ns9q1
Nm9q1 vss load9_q1 vss vss nmos_lvt nfin=26 $ gate pair, flat over the swing and tracking the chain, 12.5 ps a stage at tt
Npm9q1 vdd load9_q1 vdd vdd pmos_lvt nfin=26 $ as nm9q1
Nk9q1 load9_q1 q1_n vss vss nmos_lvt nfin=1 $ holds the idle load at vss, a floating load stalls the operating point
Ns10q1 load10_q1 q1 stage10 vss nmos_slvt nfin=3 $ as ns9q1
Nps10q1 load10_q1 q1_n stage10 vdd pmos_slvt nfin=3 $ as ns10q1
Nm10q1 vss load10_q1 vss vss nmos_lvt nfin=26 $ as nm9q1
Npm10q1 vdd load10_q1 vdd vdd pmos_lvt nfin=26 $ as nm10q1
Nk10q1 load10_q1 q1_n vss vss nmos_lvt nfin=1 $ as nk9q1
Ns11q1 load11_q1 q1 stage11 vss nmos_slvt nfin=3 $ as ns9q1
Nps11q1 load11_q1 q1_n stage11 vdd pmos_slvt nfin=3 $ as ns11q1
Nm11q1 vss load11_q1 vss vss nmos_lvt nfin=26 $ as nm9q1
Npm11q1 vdd load11_q1 vdd vdd pmos_lvt nfin=26 $ as nm11q1
Nk11q1 load11_q1 q1_n vss vss nmos_lvt nfin=1 $ as nk9q1
Ns12q1 load12_q1 q1 stage12 vss nmos_slvt nfin=3 $ as ns9q1
Nps12q1 load12_q1 q1_n stage12 vdd pmos_slvt nfin=3 $ as ns12q1
Nm12q1 vss load12_q1 vss vss nmos_lvt nfin=26 $ as nm9q1
Npm12q1 vdd load12_q1 vdd vdd pmos_lvt nfin=26 $ as nm12q1
Nk12q1 load12_q1 q1_n vss vss nmos_lvt nfin=1 $ as nk9q1
Ns13q0 load13_q0 q0 stage13 vss nmos_slvt nfin=3 $ on resistance a third of the inverter's
Nps13q0 load13_q0 q0_n stage13 vdd pmos_slvt nfin=3 $ as ns13q0
Nm13q0 vss load13_q0 vss vss nmos_lvt nfin=28 $ two fins more than q2 and q1, whose runs of loaded stages slow each other
Npm13q0 vdd load13_q0 vdd vdd pmos_lvt nfin=28 $ as nm13q0
Nk13q0 load13_q0 q0_n vss vss nmos_lvt nfin=1 $ holds the idle load at vss, a floating load stalls the operating point
Ns14q0 load14_q0 q0 stage14 vss nmos_slvt nfin=3 $ as ns13q0
Nps14q0 load14_q0 q0_n stage14 vdd pmos_slvt nfin=3 $ as ns14q0
Nm14q0 vss load14_q0 vss vss nmos_lvt nfin=28 $ as nm13q0
Npm14q0 vdd load14_q0 vdd vdd pmos_lvt nfin=28 $ as nm14q0
Nk14q0 load14_q0 q0_n vss vss nmos_lvt nfin=1 $ as nk13q0

* wire loads
Cw_q2_n q2_n vss {cwire*cap_scale}
Cw_q1_n q1_n vss {cwire*cap_scale}
Cw_q0_n q0_n vss {cwire*cap_scale}
Cw_stage1 stage1 vss {cwire*cap_scale}
Cw_stage2 stage2 vss {cwire*cap_scale}
Cw_stage3 stage3 vss {cwire*cap_scale}
Cw_stage4 stage4 vss {cwire*cap_scale}
Cw_stage5 stage5 vss {cwire*cap_scale}
Cw_stage6 stage6 vss {cwire*cap_scale}
Cw_stage7 stage7 vss {cwire*cap_scale}
Cw_stage8 stage8 vss {cwire*cap_scale}
Cw_stage9 stage9 vss {cwire*cap_scale}
Cw_stage10 stage10 vss {cwire*cap_scale}
Cw_stage11 stage11 vss {cwire*cap_scale}
Cw_stage12 stage12 vss {cwire*cap_scale}
Cw_stage13 stage13 vss {cwire*cap_scale}
Cw_stage14 stage14 vss {cwire*cap_scale}
Cw_stage15 stage15 vss {cwire*cap_scale}
Cw_out out vss {cwire*cap_scale}
Cw_load1_q2 load1_q2 vss {cwire*cap_scale}
Cw_load2_q2 load2_q2 vss {cwire*cap_scale}
Cw_load3_q2 load3_q2 vss {cwire*cap_scale}
Cw_load4_q2 load4_q2 vss {cwire*cap_scale}
Cw_load5_q2 load5_q2 vss {cwire*cap_scale}
Cw_load6_q2 load6_q2 vss {cwire*cap_scale}
Cw_load7_q2 load7_q2 vss {cwire*cap_scale}
Cw_load8_q2 load8_q2 vss {cwire*cap_scale}
Cw_load9_q1 load9_q1 vss {cwire*cap_scale}
Cw_load10_q1 load10_q1 vss {cwire*cap_scale}
Cw_load11_q1 load11_q1 vss {cwire*cap_scale}
Cw_load12_q1 load12_q1 vss {cwire*cap_scale}
Cw_load13_q0 load13_q0 vss {cwire*cap_scale}
Cw_load14_q0 load14_q0 vss {cwire*cap_scale}
.ends delay_quarter
