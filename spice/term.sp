.subckt term pad code3 code2 code1 code0 vdd vss

* pad
Cpad pad vss {200e-15*cap_scale}
Cw_pad pad vss {cwire*cap_scale}

* binary legs, switch about 16% of each leg
R3 pad leg3 {33.7*res_scale}
N3 leg3 code3 vss vss nmos_slvt nfin=800 adej=1.168e-12 pdej=4.88e-5 asej=1.168e-12 psej=4.88e-5 $ 6.3 ohm at tt, 8.7 at ss 125 C, 33 fF of drain when off at the 0.12 V pad mean
Cw_leg3 leg3 vss {cwire*cap_scale}

R2 pad leg2 {67.4*res_scale}
N2 leg2 code2 vss vss nmos_slvt nfin=400 adej=5.84e-13 pdej=2.44e-5 asej=5.84e-13 psej=2.44e-5 $ half of leg 3
Cw_leg2 leg2 vss {cwire*cap_scale}

R1 pad leg1 {134.8*res_scale}
N1 leg1 code1 vss vss nmos_slvt nfin=200 adej=2.92e-13 pdej=1.22e-5 asej=2.92e-13 psej=1.22e-5 $ quarter of leg 3
Cw_leg1 leg1 vss {cwire*cap_scale}

R0 pad leg0 {269.6*res_scale}
N0 leg0 code0 vss vss nmos_slvt nfin=100 adej=1.46e-13 pdej=6.1e-6 asej=1.46e-13 psej=6.1e-6 $ eighth of leg 3
Cw_leg0 leg0 vss {cwire*cap_scale}

.ends term
