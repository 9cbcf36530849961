.subckt rx inp inn outp outn long nbias pbias vdd vss

* first stage, transadmittance
Ntail1p sa1 pbias vdd vdd pmos_lvt nfin=16 adej=2.336e-14 pdej=9.76e-07 asej=2.336e-14 psej=9.76e-07 $ 120 uA split tail, Vsd near 0.2 V
Ntail1n sb1 pbias vdd vdd pmos_lvt nfin=16 adej=2.336e-14 pdej=9.76e-07 asej=2.336e-14 psej=9.76e-07 $ matches Ntail1p
Nin1p x1n inp sa1 vdd pmos_lvt nfin=16 adej=2.336e-14 pdej=9.76e-07 asej=2.336e-14 psej=9.76e-07 $ gm/id 8 at 120 uA, stays saturated with x1 near 0.2 V
Nin1n x1p inn sb1 vdd pmos_lvt nfin=16 adej=2.336e-14 pdej=9.76e-07 asej=2.336e-14 psej=9.76e-07 $ matches Nin1p
Rdeg1 sa1 sb1 {3000*res_scale}
Nsink1p x1n nbias vss vss nmos_lvt nfin=11 adej=1.606e-14 pdej=6.71e-07 asej=1.606e-14 psej=6.71e-07 $ takes about 65% of the tail so x1 sits near 0.2 V
Nsink1n x1p nbias vss vss nmos_lvt nfin=11 adej=1.606e-14 pdej=6.71e-07 asej=1.606e-14 psej=6.71e-07 $ matches Nsink1p
Rbias1p x1n vss {10000*res_scale}
Rbias1n x1p vss {10000*res_scale}

* first stage, transimpedance
Ntail2 s2 pbias vdd vdd pmos_lvt nfin=40 adej=5.84e-14 pdej=2.44e-06 asej=5.84e-14 psej=2.44e-06 $ 250 uA for the TIS loop gain
Nfb1p y1p x1n s2 vdd pmos_slvt nfin=20 adej=2.92e-14 pdej=1.22e-06 asej=2.92e-14 psej=1.22e-06 $ gm/id 9, gate near 0.2 V
Nfb1n y1n x1p s2 vdd pmos_slvt nfin=20 adej=2.92e-14 pdej=1.22e-06 asej=2.92e-14 psej=1.22e-06 $ matches Nfb1p
Rfb1p y1p x1n {10000*res_scale}
Rfb1n y1n x1p {10000*res_scale}
Rload1p y1p vss {1600*res_scale}
Rload1n y1n vss {1600*res_scale}

* second stage, transadmittance
Ntail3p sa2 pbias vdd vdd pmos_lvt nfin=16 adej=2.336e-14 pdej=9.76e-07 asej=2.336e-14 psej=9.76e-07 $ 100 uA split tail
Ntail3n sb2 pbias vdd vdd pmos_lvt nfin=16 adej=2.336e-14 pdej=9.76e-07 asej=2.336e-14 psej=9.76e-07 $ matches Ntail3p
Nin2p x2n y1p sa2 vdd pmos_lvt nfin=16 adej=2.336e-14 pdej=9.76e-07 asej=2.336e-14 psej=9.76e-07 $ lvt keeps it saturated with its drain near 0.4 V
Nin2n x2p y1n sb2 vdd pmos_lvt nfin=16 adej=2.336e-14 pdej=9.76e-07 asej=2.336e-14 psej=9.76e-07 $ matches Nin2p
Rdeg2 sa2 sb2 {3000*res_scale}
Nsink2p x2n nbias vss vss nmos_lvt nfin=8 adej=1.168e-14 pdej=4.88e-07 asej=1.168e-14 psej=4.88e-07 $ takes about 60% of the tail
Nsink2n x2p nbias vss vss nmos_lvt nfin=8 adej=1.168e-14 pdej=4.88e-07 asej=1.168e-14 psej=4.88e-07 $ matches Nsink2p
Rbias2p x2n vss {8000*res_scale}
Rbias2n x2p vss {8000*res_scale}

* second stage, transimpedance
Ntail4 s4 nbias vss vss nmos_lvt nfin=40 adej=5.84e-14 pdej=2.44e-06 asej=5.84e-14 psej=2.44e-06 $ 230 uA
Nfb2p chp x2n s4 vss nmos_slvt nfin=20 adej=2.92e-14 pdej=1.22e-06 asej=2.92e-14 psej=1.22e-06 $ slvt for tail headroom with its gate near 0.4 V
Nfb2n chn x2p s4 vss nmos_slvt nfin=20 adej=2.92e-14 pdej=1.22e-06 asej=2.92e-14 psej=1.22e-06 $ matches Nfb2p
Rfb2p chp x2n {10000*res_scale}
Rfb2n chn x2p {10000*res_scale}
Rload2p vdd chp {1500*res_scale}
Rload2n vdd chn {1500*res_scale}

* buffer, transadmittance with the switched zero
* the buffer's feedback zero sets the peaking, after "Effect of Output Buffer Design on 40Gb/s
* Limiting Amplifiers Designed with InP HBT Technology", sections 3 and 5
Ntail5p s3p nbias vss vss nmos_lvt nfin=50 adej=7.3e-14 pdej=3.05e-06 asej=7.3e-14 psej=3.05e-06 $ 380 uA split tail, gm/id 9
Ntail5n s3n nbias vss vss nmos_lvt nfin=50 adej=7.3e-14 pdej=3.05e-06 asej=7.3e-14 psej=3.05e-06 $ matches Ntail5p
Nin3p x3n chp s3p vss nmos_slvt nfin=40 adej=5.84e-14 pdej=2.44e-06 asej=5.84e-14 psej=2.44e-06 $ gm 3.4 mS sets the long-mode boost with Rdeg3
Nin3n x3p chn s3n vss nmos_slvt nfin=40 adej=5.84e-14 pdej=2.44e-06 asej=5.84e-14 psej=2.44e-06 $ matches Nin3p
Rdeg3 s3p s3n {6000*res_scale}
Czero3p s3p zp {120e-15*cap_scale}
Czero3n s3n zn {120e-15*cap_scale}
Nzerop zp long vss vss nmos_lvt nfin=32 adej=4.672e-14 pdej=1.952e-06 asej=4.672e-14 psej=1.952e-06 $ on resistance well under the 270 ohm of Czero3 at 5 GHz
Nzeron zn long vss vss nmos_lvt nfin=32 adej=4.672e-14 pdej=1.952e-06 asej=4.672e-14 psej=1.952e-06 $ matches Nzerop
Nsource3p x3n pbias vdd vdd pmos_lvt nfin=40 adej=5.84e-14 pdej=2.44e-06 asej=5.84e-14 psej=2.44e-06 $ carries most of the TAS current so Rpull3 shunts little
Nsource3n x3p pbias vdd vdd pmos_lvt nfin=40 adej=5.84e-14 pdej=2.44e-06 asej=5.84e-14 psej=2.44e-06 $ matches Nsource3p
Rpull3p vdd x3n {4000*res_scale}
Rpull3n vdd x3p {4000*res_scale}

* buffer, transimpedance with active load
Ntail6 s6 nbias vss vss nmos_lvt nfin=60 adej=8.76e-14 pdej=3.66e-06 asej=8.76e-14 psej=3.66e-06 $ 450 uA, sets the limited swing
Nfb3p outp x3n s6 vss nmos_slvt nfin=40 adej=5.84e-14 pdej=2.44e-06 asej=5.84e-14 psej=2.44e-06 $ gm 2.9 mS drives the 6 fF sampler load
Nfb3n outn x3p s6 vss nmos_slvt nfin=40 adej=5.84e-14 pdej=2.44e-06 asej=5.84e-14 psej=2.44e-06 $ matches Nfb3p
Rfb3p outp x3n {10000*res_scale}
Rfb3n outn x3p {10000*res_scale}
Nloadp outp gc vdd vdd pmos_lvt nfin=40 adej=5.84e-14 pdej=2.44e-06 asej=5.84e-14 psej=2.44e-06 $ 7.5 times Nmirror, about half of Ntail6
Nloadn outn gc vdd vdd pmos_lvt nfin=40 adej=5.84e-14 pdej=2.44e-06 asej=5.84e-14 psej=2.44e-06 $ matches Nloadp

* output common mode
Rsensep outp cm {20000*res_scale}
Rsensen outn cm {20000*res_scale}
Rtargettop vdd target {25000*res_scale}
Rtargetbottom target vss {45000*res_scale}
Nerrorp vdd cm s7 vss nmos_slvt nfin=8 adej=1.168e-14 pdej=4.88e-07 asej=1.168e-14 psej=4.88e-07 $ gm/id 15 for loop gain
Nerrorn gc target s7 vss nmos_slvt nfin=8 adej=1.168e-14 pdej=4.88e-07 asej=1.168e-14 psej=4.88e-07 $ matches Nerrorp
Ntail7 s7 nbias vss vss nmos_lvt nfin=8 adej=1.168e-14 pdej=4.88e-07 asej=1.168e-14 psej=4.88e-07 $ 60 uA
Nmirror gc gc vdd vdd pmos_lvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07 $ diode for Nloadp and Nloadn

Cw_sa1 sa1 vss {cwire*cap_scale}
Cw_sb1 sb1 vss {cwire*cap_scale}
Cw_x1n x1n vss {cwire*cap_scale}
Cw_x1p x1p vss {cwire*cap_scale}
Cw_s2 s2 vss {cwire*cap_scale}
Cw_y1p y1p vss {cwire*cap_scale}
Cw_y1n y1n vss {cwire*cap_scale}
Cw_sa2 sa2 vss {cwire*cap_scale}
Cw_sb2 sb2 vss {cwire*cap_scale}
Cw_x2n x2n vss {cwire*cap_scale}
Cw_x2p x2p vss {cwire*cap_scale}
Cw_s4 s4 vss {cwire*cap_scale}
Cw_chp chp vss {cwire*cap_scale}
Cw_chn chn vss {cwire*cap_scale}
Cw_s3p s3p vss {cwire*cap_scale}
Cw_s3n s3n vss {cwire*cap_scale}
Cw_zp zp vss {cwire*cap_scale}
Cw_zn zn vss {cwire*cap_scale}
Cw_x3n x3n vss {cwire*cap_scale}
Cw_x3p x3p vss {cwire*cap_scale}
Cw_s6 s6 vss {cwire*cap_scale}
Cw_outp outp vss {cwire*cap_scale}
Cw_outn outn vss {cwire*cap_scale}
Cw_gc gc vss {cwire*cap_scale}
Cw_cm cm vss {cwire*cap_scale}
Cw_target target vss {cwire*cap_scale}
Cw_s7 s7 vss {cwire*cap_scale}

.ends rx
