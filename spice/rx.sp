.subckt rx inp inn outp outn long nbias pbias vdd vss

* first stage, transadmittance
Ntail1 t1 gr vdd vdd pmos_lvt nfin=480 adej=7.008e-13 pdej=2.928e-05 asej=7.008e-13 psej=2.928e-05 $ one tail for both sides, so its noise and mismatch reach the stage as common mode; 1.04 mA at tt
Nin1p x1n inp sa1 vdd pmos_lvt nfin=320 adej=4.672e-13 pdej=1.952e-05 asej=4.672e-13 psej=1.952e-05 $ 1.6 uA per fin keeps it saturated with the pad at 0 V and x1 near 0.12 V; the pair gives 2.5 mV at the pad
Nin1n x1p inn sb1 vdd pmos_lvt nfin=320 adej=4.672e-13 pdej=1.952e-05 asej=4.672e-13 psej=1.952e-05 $ matches Nin1p
Rs1p t1 sa1 {180*res_scale}
Rs1n t1 sb1 {180*res_scale}

* first stage tail current, vdd times a resistor ratio over a resistor, so x1 holds its level over temperature
Nref r1 gr vdd vdd pmos_lvt nfin=20 adej=2.92e-14 pdej=1.22e-06 asej=2.92e-14 psej=1.22e-06 $ 51 uA, a 24th of Ntail1
Rref r1 vss {5000*res_scale}
Ntail10 s10 pbias vdd vdd pmos_lvt nfin=8 adej=1.168e-14 pdej=4.88e-07 asej=1.168e-14 psej=4.88e-07 $ 17 uA for the reference amplifier
Nerror3a gr low s10 vdd pmos_lvt nfin=12 adej=1.752e-14 pdej=7.32e-07 asej=1.752e-14 psej=7.32e-07 $ its inputs sit near 0.25 V
Nerror3b d3 r1 s10 vdd pmos_lvt nfin=12 adej=1.752e-14 pdej=7.32e-07 asej=1.752e-14 psej=7.32e-07 $ matches Nerror3a
Nmirror3a d3 d3 vss vss nmos_lvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07 $ mirror load
Nmirror3b gr d3 vss vss nmos_lvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07 $ matches Nmirror3a
Cc3 gr vdd {100e-15*cap_scale}

* first stage sinks, most of the current through high-impedance sources and the rest through resistors that set x1
Nrefm gsk gr vdd vdd pmos_lvt nfin=20 adej=2.92e-14 pdej=1.22e-06 asej=2.92e-14 psej=1.22e-06 $ copies the tail reference, so the sinks follow the tail at every corner
Ndsk gsk gsk vss vss nmos_lvt nfin=40 adej=5.84e-14 pdej=2.44e-06 asej=5.84e-14 psej=2.44e-06 $ 1.3 uA per fin like the sinks
Nsk1p x1n gsk vss vss nmos_lvt nfin=400 adej=5.84e-13 pdej=2.44e-05 asej=5.84e-13 psej=2.44e-05 $ 450 uA at three times Rb1's resistance, so it takes little signal; 400 fins hold the pair to 6 to 8 mV at the pad
Nsk1n x1p gsk vss vss nmos_lvt nfin=400 adej=5.84e-13 pdej=2.44e-05 asej=5.84e-13 psej=2.44e-05 $ matches Nsk1p
Rb1p x1n vss {540*res_scale}
Rb1n x1p vss {540*res_scale}

* first stage, transimpedance
Ntail2 s2 pbias vdd vdd pmos_lvt nfin=270 adej=3.942e-13 pdej=1.647e-05 asej=3.942e-13 psej=1.647e-05 $ fixed part of the tail, 590 uA
Ncm1 s2 g1 vdd vdd pmos_lvt nfin=64 adej=9.344e-14 pdej=3.904e-06 asej=9.344e-14 psej=3.904e-06 $ common-mode part of the tail, one device for both sides
Nfb1p y1p x1n s2 vdd pmos_rvt nfin=216 adej=3.154e-13 pdej=1.318e-05 asej=3.154e-13 psej=1.318e-05 $ rvt so the tail keeps its headroom with the gate near 0.12 V; 600 uA for a loop gain near 6 at tt
Nfb1n y1n x1p s2 vdd pmos_rvt nfin=216 adej=3.154e-13 pdej=1.318e-05 asej=3.154e-13 psej=1.318e-05 $ matches Nfb1p
Rf1p y1p x1n {820*res_scale}
Rf1n y1n x1p {820*res_scale}
Nl1p y1p nbias vss vss nmos_lvt nfin=180 adej=2.628e-13 pdej=1.098e-05 asej=2.628e-13 psej=1.098e-05 $ load, 440 uA, divided by the loop gain at the input
Nl1n y1n nbias vss vss nmos_lvt nfin=180 adej=2.628e-13 pdej=1.098e-05 asej=2.628e-13 psej=1.098e-05 $ matches Nl1p

* first stage common mode, y1 held at 0.357 vdd
Rsense1p y1p cm1 {20000*res_scale}
Rsense1n y1n cm1 {20000*res_scale}
Rlowtop vdd low {45000*res_scale}
Rlowbottom low vss {25000*res_scale}
Ntail9 s9 pbias vdd vdd pmos_lvt nfin=8 adej=1.168e-14 pdej=4.88e-07 asej=1.168e-14 psej=4.88e-07 $ 18 uA
Nerror1a g1 low s9 vdd pmos_lvt nfin=12 adej=1.752e-14 pdej=7.32e-07 asej=1.752e-14 psej=7.32e-07 $ pmos pair, its inputs sit near 0.25 V
Nerror1b d1 cm1 s9 vdd pmos_lvt nfin=12 adej=1.752e-14 pdej=7.32e-07 asej=1.752e-14 psej=7.32e-07 $ matches Nerror1a
Nmirror1a d1 d1 vss vss nmos_lvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07 $ mirror load
Nmirror1b g1 d1 vss vss nmos_lvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07 $ matches Nmirror1a
Cc1 g1 vss {50e-15*cap_scale}

* second stage, transadmittance
Ntail3p sa2 pbias vdd vdd pmos_lvt nfin=100 adej=1.46e-13 pdej=6.1e-06 asej=1.46e-13 psej=6.1e-06 $ 210 uA per side; the split tails are the largest offset term left, 10 to 16 mV at the pad for the pair
Ntail3n sb2 pbias vdd vdd pmos_lvt nfin=100 adej=1.46e-13 pdej=6.1e-06 asej=1.46e-13 psej=6.1e-06 $ matches Ntail3p
Nin2p x2n y1p sa2 vdd pmos_slvt nfin=48 adej=7.008e-14 pdej=2.928e-06 asej=7.008e-14 psej=2.928e-06 $ slvt so it stays saturated with its gate at y1 and its drain at x2
Nin2n x2p y1n sb2 vdd pmos_slvt nfin=48 adej=7.008e-14 pdej=2.928e-06 asej=7.008e-14 psej=2.928e-06 $ matches Nin2p
Rdeg2 sa2 sb2 {5000*res_scale}
Rb2p x2n k2 {450*res_scale}
Rb2n x2p k2 {450*res_scale}
Nk2 k2 g2 vss vss nmos_lvt nfin=192 adej=2.803e-13 pdej=1.171e-05 asej=2.803e-13 psej=1.171e-05 $ one device for both sides, so the loop moves only the common mode

* second stage, transimpedance
Nfb2p chp x2n vss vss nmos_slvt nfin=144 adej=2.102e-13 pdej=8.784e-06 asej=2.102e-13 psej=8.784e-06 $ no tail, its gate level sets x2; 340 uA keeps x2 above 0.21 V at every corner
Nfb2n chn x2p vss vss nmos_slvt nfin=144 adej=2.102e-13 pdej=8.784e-06 asej=2.102e-13 psej=8.784e-06 $ matches Nfb2p
Rf2p chp x2n {3000*res_scale}
Rf2n chn x2p {3000*res_scale}
Nl2p chp pbias vdd vdd pmos_lvt nfin=180 adej=2.628e-13 pdej=1.098e-05 asej=2.628e-13 psej=1.098e-05 $ current-source load, 410 uA, so that Nfb2p carries most of it
Nl2n chn pbias vdd vdd pmos_lvt nfin=180 adej=2.628e-13 pdej=1.098e-05 asej=2.628e-13 psej=1.098e-05 $ matches Nl2p

* second stage common mode, ch held at 0.643 vdd
Rsense2p chp cm2 {20000*res_scale}
Rsense2n chn cm2 {20000*res_scale}
Rtargettop vdd target {25000*res_scale}
Rtargetbottom target vss {45000*res_scale}
Nerror2a d2 target s8 vss nmos_slvt nfin=8 adej=1.168e-14 pdej=4.88e-07 asej=1.168e-14 psej=4.88e-07 $ a small pair on a 76 uA tail, so the loop slews fast for its gain-bandwidth
Nerror2b g2 cm2 s8 vss nmos_slvt nfin=8 adej=1.168e-14 pdej=4.88e-07 asej=1.168e-14 psej=4.88e-07 $ matches Nerror2a
Ntail8 s8 nbias vss vss nmos_lvt nfin=32 adej=4.672e-14 pdej=1.952e-06 asej=4.672e-14 psej=1.952e-06 $ 76 uA
Nmirror2a d2 d2 vdd vdd pmos_lvt nfin=12 adej=1.752e-14 pdej=7.32e-07 asej=1.752e-14 psej=7.32e-07 $ mirror load
Nmirror2b g2 d2 vdd vdd pmos_lvt nfin=12 adej=1.752e-14 pdej=7.32e-07 asej=1.752e-14 psej=7.32e-07 $ matches Nmirror2a
* with 50 fF the loop oscillated at -40 C once Nfb2p and Nl2p were widened, and with 300 fF it took
* 2.3 ns to come up from zero, longer than the strobe delay bench's idle start
Cc2 g2 vss {150e-15*cap_scale}

* buffer, transadmittance
Ntail5p s3p nbias vss vss nmos_lvt nfin=40 adej=5.84e-14 pdej=2.44e-06 asej=5.84e-14 psej=2.44e-06 $ 97 uA per side
Ntail5n s3n nbias vss vss nmos_lvt nfin=40 adej=5.84e-14 pdej=2.44e-06 asej=5.84e-14 psej=2.44e-06 $ matches Ntail5p
Nin3p x3n chp s3p vss nmos_slvt nfin=40 adej=5.84e-14 pdej=2.44e-06 asej=5.84e-14 psej=2.44e-06 $ 40 fins keep the gate load on chp small, so the Cherry-Hooper output holds its bandwidth
Nin3n x3p chn s3n vss nmos_slvt nfin=40 adej=5.84e-14 pdej=2.44e-06 asej=5.84e-14 psej=2.44e-06 $ matches Nin3p
Rdeg3 s3p s3n {600*res_scale}
Nsrc3p x3n pbias vdd vdd pmos_lvt nfin=40 adej=5.84e-14 pdej=2.44e-06 asej=5.84e-14 psej=2.44e-06 $ feeds Nin3p's current, ratioed to Ntail5p
Nsrc3n x3p pbias vdd vdd pmos_lvt nfin=40 adej=5.84e-14 pdej=2.44e-06 asej=5.84e-14 psej=2.44e-06 $ matches Nsrc3p
Rp3p vdd x3n {200000*res_scale}
Rp3n vdd x3p {200000*res_scale}

* buffer, transimpedance with active load and the switched feedback zero
Ntail6 s6 nbias vss vss nmos_lvt nfin=432 adej=6.307e-13 pdej=2.635e-05 asej=6.307e-13 psej=2.635e-05 $ 1 mA, twice the current raises the loop gain against the fixed sampler and T-network loads
Nfb3p outp x3n s6 vss nmos_slvt nfin=128 adej=1.869e-13 pdej=7.808e-06 asej=1.869e-13 psej=7.808e-06 $ 3.9 uA per fin, wider only adds x3 capacitance
Nfb3n outn x3p s6 vss nmos_slvt nfin=128 adej=1.869e-13 pdej=7.808e-06 asej=1.869e-13 psej=7.808e-06 $ matches Nfb3p
Nloadp outp gc vdd vdd pmos_lvt nfin=180 adej=2.628e-13 pdej=1.098e-05 asej=2.628e-13 psej=1.098e-05 $ active load, 490 uA at 2.7 uA per fin for its output resistance
Nloadn outn gc vdd vdd pmos_lvt nfin=180 adej=2.628e-13 pdej=1.098e-05 asej=2.628e-13 psej=1.098e-05 $ matches Nloadp
Rfa3p outp mp {2500*res_scale}
Rfb3p mp x3n {2500*res_scale}
Rfa3n outn mn {2500*res_scale}
Rfb3n mn x3p {2500*res_scale}
Czp mp zp {47.5e-15*cap_scale}
Czn mn zn {47.5e-15*cap_scale}
Nz zp long zn vss nmos_lvt nfin=32 adej=4.672e-14 pdej=1.952e-06 asej=4.672e-14 psej=1.952e-06 $ differential switch, half the width of two grounded ones for the same on resistance
Rzp zp vss {100000*res_scale}
Rzn zn vss {100000*res_scale}

* output common mode, held at 0.58 vdd to leave the active loads headroom at 125 C
Rsensep outp cm {200000*res_scale}
Rsensen outn cm {200000*res_scale}
Routtop vdd outref {29000*res_scale}
Routbottom outref vss {40000*res_scale}
Nerrorp vdd cm s7 vss nmos_slvt nfin=16 adej=2.336e-14 pdej=9.76e-07 asej=2.336e-14 psej=9.76e-07 $ error pair
Nerrorn gc outref s7 vss nmos_slvt nfin=16 adej=2.336e-14 pdej=9.76e-07 asej=2.336e-14 psej=9.76e-07 $ matches Nerrorp
Ntail7 s7 nbias vss vss nmos_lvt nfin=48 adej=7.008e-14 pdej=2.928e-06 asej=7.008e-14 psej=2.928e-06 $ 110 uA
Nmirror gc gc vdd vdd pmos_lvt nfin=20 adej=2.92e-14 pdej=1.22e-06 asej=2.92e-14 psej=1.22e-06 $ Nloadp over Nmirror matches half of Ntail6 over half of Ntail7, so the error pair balances

Cw_chn chn vss {cwire*cap_scale}
Cw_chp chp vss {cwire*cap_scale}
Cw_cm cm vss {cwire*cap_scale}
Cw_cm1 cm1 vss {cwire*cap_scale}
Cw_cm2 cm2 vss {cwire*cap_scale}
Cw_d1 d1 vss {cwire*cap_scale}
Cw_d2 d2 vss {cwire*cap_scale}
Cw_d3 d3 vss {cwire*cap_scale}
Cw_g1 g1 vss {cwire*cap_scale}
Cw_g2 g2 vss {cwire*cap_scale}
Cw_gc gc vss {cwire*cap_scale}
Cw_gr gr vss {cwire*cap_scale}
Cw_gsk gsk vss {cwire*cap_scale}
Cw_k2 k2 vss {cwire*cap_scale}
Cw_low low vss {cwire*cap_scale}
Cw_mn mn vss {cwire*cap_scale}
Cw_mp mp vss {cwire*cap_scale}
Cw_outref outref vss {cwire*cap_scale}
Cw_r1 r1 vss {cwire*cap_scale}
Cw_s10 s10 vss {cwire*cap_scale}
Cw_s2 s2 vss {cwire*cap_scale}
Cw_s3n s3n vss {cwire*cap_scale}
Cw_s3p s3p vss {cwire*cap_scale}
Cw_s6 s6 vss {cwire*cap_scale}
Cw_s7 s7 vss {cwire*cap_scale}
Cw_s8 s8 vss {cwire*cap_scale}
Cw_s9 s9 vss {cwire*cap_scale}
Cw_sa1 sa1 vss {cwire*cap_scale}
Cw_sa2 sa2 vss {cwire*cap_scale}
Cw_sb1 sb1 vss {cwire*cap_scale}
Cw_sb2 sb2 vss {cwire*cap_scale}
Cw_t1 t1 vss {cwire*cap_scale}
Cw_target target vss {cwire*cap_scale}
Cw_x1n x1n vss {cwire*cap_scale}
Cw_x1p x1p vss {cwire*cap_scale}
Cw_x2n x2n vss {cwire*cap_scale}
Cw_x2p x2p vss {cwire*cap_scale}
Cw_x3n x3n vss {cwire*cap_scale}
Cw_x3p x3p vss {cwire*cap_scale}
Cw_y1n y1n vss {cwire*cap_scale}
Cw_y1p y1p vss {cwire*cap_scale}
Cw_zn zn vss {cwire*cap_scale}
Cw_zp zp vss {cwire*cap_scale}

.ends rx
