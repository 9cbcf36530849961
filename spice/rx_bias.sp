.subckt rx_bias nbias pbias vdd vss

* beta multiplier, gm times Rgm holds over temperature
Nmirror1 nc pbias vdd vdd pmos_lvt nfin=16 adej=2.336e-14 pdej=9.76e-07 asej=2.336e-14 psej=9.76e-07 $ 40 uA at tt, 2.5 uA per fin like every pbias device in rx
Nmirror2 pbias pbias vdd vdd pmos_lvt nfin=16 adej=2.336e-14 pdej=9.76e-07 asej=2.336e-14 psej=9.76e-07 $ matches Nmirror1
Ncore nc nc vss vss nmos_lvt nfin=16 adej=2.336e-14 pdej=9.76e-07 asej=2.336e-14 psej=9.76e-07 $ moderate inversion, gm/id near 20 at tt
Nwide pbias nc ns vss nmos_lvt nfin=128 adej=1.869e-13 pdej=7.808e-06 asej=1.869e-13 psej=7.808e-06 $ eight times Ncore, so in weak inversion
Rgm ns vss {2100*res_scale}

* nbias at the density of the receivers' nmos tails
Nmirror3 nbias pbias vdd vdd pmos_lvt nfin=16 adej=2.336e-14 pdej=9.76e-07 asej=2.336e-14 psej=9.76e-07 $ matches Nmirror1
Ndiode nbias nbias vss vss nmos_lvt nfin=16 adej=2.336e-14 pdej=9.76e-07 asej=2.336e-14 psej=9.76e-07 $ 2.5 uA per fin

* start-up
Rstart vdd su {200000*res_scale}
Nsense su nbias vss vss nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ lvt so it turns the injector off at the 0.30 V that nbias reaches at every corner
Ninject pbias su nc vss nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ pulls pbias down and nc up while su is high

* line decoupling
Cnbias nbias vss {10e-15*cap_scale}
Cpbias pbias vdd {10e-15*cap_scale}

Cw_nc nc vss {cwire*cap_scale}
Cw_ns ns vss {cwire*cap_scale}
Cw_su su vss {cwire*cap_scale}

.ends rx_bias
