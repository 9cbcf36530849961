.subckt rx_bias nbias pbias vdd vss

* beta multiplier
Nmirror1 nbias pbias vdd vdd pmos_lvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07 $ 33 uA, the receivers' pbias reference
Nmirror2 pbias pbias vdd vdd pmos_lvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07 $ matches Nmirror1
Ndiode nbias nbias vss vss nmos_lvt nfin=4 adej=5.84e-15 pdej=2.44e-07 asej=5.84e-15 psej=2.44e-07 $ 8 uA per fin, near the receivers' tail density
Nwide pbias nbias ns vss nmos_lvt nfin=16 adej=2.336e-14 pdej=9.76e-07 asej=2.336e-14 psej=9.76e-07 $ four times Ndiode
Rgm ns vss {2400*res_scale}

* start-up
Rstart vdd su {200000*res_scale}
Nsense su nbias vss vss nmos_rvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ weak rvt device, so the injector stays on until nbias is near its final value
Ninject pbias su nbias vss nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ pulls pbias down and nbias up while su is high

* line decoupling
Cnbias nbias vss {10e-15*cap_scale}
Cpbias pbias vdd {10e-15*cap_scale}

Cw_ns ns vss {cwire*cap_scale}
Cw_su su vss {cwire*cap_scale}
Cw_nbias nbias vss {cwire*cap_scale}
Cw_pbias pbias vss {cwire*cap_scale}

.ends rx_bias
