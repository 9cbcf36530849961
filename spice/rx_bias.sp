.subckt rx_bias nbias pbias vdd vss

* beta multiplier
Nmirror1 nbias pbias vdd vdd pmos_lvt nfin=4 $ 33 uA, the receivers' pbias reference
Nmirror2 pbias pbias vdd vdd pmos_lvt nfin=4 $ matches Nmirror1
Ndiode nbias nbias vss vss nmos_lvt nfin=4 $ 8 uA per fin, near the receivers' tail density
Nwide pbias nbias ns vss nmos_lvt nfin=16 $ four times Ndiode
Rgm ns vss {2400*res_scale}

* start-up
Rstart vdd su {200000*res_scale}
Nsense su nbias vss vss nmos_rvt nfin=1 $ weak rvt device, so the injector stays on until nbias is near its final value
Ninject pbias su nbias vss nmos_lvt nfin=2 $ pulls pbias down and nbias up while su is high

* line decoupling
Cnbias nbias vss {10e-15*cap_scale}
Cpbias pbias vdd {10e-15*cap_scale}

Cw_ns ns vss {cwire*cap_scale}
Cw_su su vss {cwire*cap_scale}
Cw_nbias nbias vss {cwire*cap_scale}
Cw_pbias pbias vss {cwire*cap_scale}

.ends rx_bias
