.subckt vref_mux low high sel selb out vss nfin=4
Nlow low selb out vss nmos_lvt nfin={nfin} adej={nfin*1.46e-15} pdej={nfin*6.1e-8} asej={nfin*1.46e-15} psej={nfin*6.1e-8} $ lvt keeps the off side's leakage under 1 nA a fin at 125 C
Nhigh high sel out vss nmos_lvt nfin={nfin} adej={nfin*1.46e-15} pdej={nfin*6.1e-8} asej={nfin*1.46e-15} psej={nfin*6.1e-8} $ same as the low side
.ends vref_mux

.subckt vref_dac code5 code4 code3 code2 code1 code0 vref vdd vss

* code inversion and buffering
Nib0p codeb0 code0 vdd vdd pmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ static level for the tree gates and the buffer
Nib0n codeb0 code0 vss vss nmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ static level for the tree gates and the buffer
Nbuf0p codebuf0 codeb0 vdd vdd pmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ drives 1.25 fF of segment capacitance
Nbuf0n codebuf0 codeb0 vss vss nmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ drives 1.25 fF of segment capacitance
Cw_codeb0 codeb0 vss {cwire*cap_scale}
Cw_codebuf0 codebuf0 vss {cwire*cap_scale}
Nib1p codeb1 code1 vdd vdd pmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ static level for the tree gates and the buffer
Nib1n codeb1 code1 vss vss nmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ static level for the tree gates and the buffer
Nbuf1p codebuf1 codeb1 vdd vdd pmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ drives 2.5 fF of segment capacitance
Nbuf1n codebuf1 codeb1 vss vss nmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ drives 2.5 fF of segment capacitance
Cw_codeb1 codeb1 vss {cwire*cap_scale}
Cw_codebuf1 codebuf1 vss {cwire*cap_scale}
Nib2p codeb2 code2 vdd vdd pmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ static level for the tree gates and the buffer
Nib2n codeb2 code2 vss vss nmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ static level for the tree gates and the buffer
Nbuf2p codebuf2 codeb2 vdd vdd pmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ drives 5 fF of segment capacitance
Nbuf2n codebuf2 codeb2 vss vss nmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ drives 5 fF of segment capacitance
Cw_codeb2 codeb2 vss {cwire*cap_scale}
Cw_codebuf2 codebuf2 vss {cwire*cap_scale}
Nib3p codeb3 code3 vdd vdd pmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ static level for the tree gates and the buffer
Nib3n codeb3 code3 vss vss nmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ static level for the tree gates and the buffer
Nbuf3p codebuf3 codeb3 vdd vdd pmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ drives 10 fF of segment capacitance
Nbuf3n codebuf3 codeb3 vss vss nmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ drives 10 fF of segment capacitance
Cw_codeb3 codeb3 vss {cwire*cap_scale}
Cw_codebuf3 codebuf3 vss {cwire*cap_scale}
Nib4p codeb4 code4 vdd vdd pmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ static level for the tree gates and the buffer
Nib4n codeb4 code4 vss vss nmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ static level for the tree gates and the buffer
Nbuf4p codebuf4 codeb4 vdd vdd pmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ drives 20 fF of segment capacitance
Nbuf4n codebuf4 codeb4 vss vss nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ drives 20 fF of segment capacitance
Cw_codeb4 codeb4 vss {cwire*cap_scale}
Cw_codebuf4 codebuf4 vss {cwire*cap_scale}
Nib5p codeb5 code5 vdd vdd pmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ static level for the tree gates and the buffer
Nib5n codeb5 code5 vss vss nmos_lvt nfin=1 adej=1.46e-15 pdej=6.1e-08 asej=1.46e-15 psej=6.1e-08 $ static level for the tree gates and the buffer
Nbuf5p codebuf5 codeb5 vdd vdd pmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ drives 40 fF of segment capacitance
Nbuf5n codebuf5 codeb5 vss vss nmos_lvt nfin=2 adej=2.92e-15 pdej=1.22e-07 asej=2.92e-15 psej=1.22e-07 $ drives 40 fF of segment capacitance
Cw_codeb5 codeb5 vss {cwire*cap_scale}
Cw_codebuf5 codebuf5 vss {cwire*cap_scale}

* string
Rtop vdd t63 {30080*res_scale}
Rs63 t63 t62 {183.5*res_scale}
Rs62 t62 t61 {183.5*res_scale}
Rs61 t61 t60 {183.5*res_scale}
Rs60 t60 t59 {183.5*res_scale}
Rs59 t59 t58 {183.5*res_scale}
Rs58 t58 t57 {183.5*res_scale}
Rs57 t57 t56 {183.5*res_scale}
Rs56 t56 t55 {183.5*res_scale}
Rs55 t55 t54 {183.5*res_scale}
Rs54 t54 t53 {183.5*res_scale}
Rs53 t53 t52 {183.5*res_scale}
Rs52 t52 t51 {183.5*res_scale}
Rs51 t51 t50 {183.5*res_scale}
Rs50 t50 t49 {183.5*res_scale}
Rs49 t49 t48 {183.5*res_scale}
Rs48 t48 t47 {183.5*res_scale}
Rs47 t47 t46 {183.5*res_scale}
Rs46 t46 t45 {183.5*res_scale}
Rs45 t45 t44 {183.5*res_scale}
Rs44 t44 t43 {183.5*res_scale}
Rs43 t43 t42 {183.5*res_scale}
Rs42 t42 t41 {183.5*res_scale}
Rs41 t41 t40 {183.5*res_scale}
Rs40 t40 t39 {183.5*res_scale}
Rs39 t39 t38 {183.5*res_scale}
Rs38 t38 t37 {183.5*res_scale}
Rs37 t37 t36 {183.5*res_scale}
Rs36 t36 t35 {183.5*res_scale}
Rs35 t35 t34 {183.5*res_scale}
Rs34 t34 t33 {183.5*res_scale}
Rs33 t33 t32 {183.5*res_scale}
Rs32 t32 t31 {183.5*res_scale}
Rs31 t31 t30 {183.5*res_scale}
Rs30 t30 t29 {183.5*res_scale}
Rs29 t29 t28 {183.5*res_scale}
Rs28 t28 t27 {183.5*res_scale}
Rs27 t27 t26 {183.5*res_scale}
Rs26 t26 t25 {183.5*res_scale}
Rs25 t25 t24 {183.5*res_scale}
Rs24 t24 t23 {183.5*res_scale}
Rs23 t23 t22 {183.5*res_scale}
Rs22 t22 t21 {183.5*res_scale}
Rs21 t21 t20 {183.5*res_scale}
Rs20 t20 t19 {183.5*res_scale}
Rs19 t19 t18 {183.5*res_scale}
Rs18 t18 t17 {183.5*res_scale}
Rs17 t17 t16 {183.5*res_scale}
Rs16 t16 t15 {183.5*res_scale}
Rs15 t15 t14 {183.5*res_scale}
Rs14 t14 t13 {183.5*res_scale}
Rs13 t13 t12 {183.5*res_scale}
Rs12 t12 t11 {183.5*res_scale}
Rs11 t11 t10 {183.5*res_scale}
Rs10 t10 t9 {183.5*res_scale}
Rs9 t9 t8 {183.5*res_scale}
Rs8 t8 t7 {183.5*res_scale}
Rs7 t7 t6 {183.5*res_scale}
Rs6 t6 t5 {183.5*res_scale}
Rs5 t5 t4 {183.5*res_scale}
Rs4 t4 t3 {183.5*res_scale}
Rs3 t3 t2 {183.5*res_scale}
Rs2 t2 t1 {183.5*res_scale}
Rs1 t1 t0 {183.5*res_scale}
Rbottom t0 vss {2360*res_scale}
Cw_t0 t0 vss {cwire*cap_scale}
Cw_t1 t1 vss {cwire*cap_scale}
Cw_t2 t2 vss {cwire*cap_scale}
Cw_t3 t3 vss {cwire*cap_scale}
Cw_t4 t4 vss {cwire*cap_scale}
Cw_t5 t5 vss {cwire*cap_scale}
Cw_t6 t6 vss {cwire*cap_scale}
Cw_t7 t7 vss {cwire*cap_scale}
Cw_t8 t8 vss {cwire*cap_scale}
Cw_t9 t9 vss {cwire*cap_scale}
Cw_t10 t10 vss {cwire*cap_scale}
Cw_t11 t11 vss {cwire*cap_scale}
Cw_t12 t12 vss {cwire*cap_scale}
Cw_t13 t13 vss {cwire*cap_scale}
Cw_t14 t14 vss {cwire*cap_scale}
Cw_t15 t15 vss {cwire*cap_scale}
Cw_t16 t16 vss {cwire*cap_scale}
Cw_t17 t17 vss {cwire*cap_scale}
Cw_t18 t18 vss {cwire*cap_scale}
Cw_t19 t19 vss {cwire*cap_scale}
Cw_t20 t20 vss {cwire*cap_scale}
Cw_t21 t21 vss {cwire*cap_scale}
Cw_t22 t22 vss {cwire*cap_scale}
Cw_t23 t23 vss {cwire*cap_scale}
Cw_t24 t24 vss {cwire*cap_scale}
Cw_t25 t25 vss {cwire*cap_scale}
Cw_t26 t26 vss {cwire*cap_scale}
Cw_t27 t27 vss {cwire*cap_scale}
Cw_t28 t28 vss {cwire*cap_scale}
Cw_t29 t29 vss {cwire*cap_scale}
Cw_t30 t30 vss {cwire*cap_scale}
Cw_t31 t31 vss {cwire*cap_scale}
Cw_t32 t32 vss {cwire*cap_scale}
Cw_t33 t33 vss {cwire*cap_scale}
Cw_t34 t34 vss {cwire*cap_scale}
Cw_t35 t35 vss {cwire*cap_scale}
Cw_t36 t36 vss {cwire*cap_scale}
Cw_t37 t37 vss {cwire*cap_scale}
Cw_t38 t38 vss {cwire*cap_scale}
Cw_t39 t39 vss {cwire*cap_scale}
Cw_t40 t40 vss {cwire*cap_scale}
Cw_t41 t41 vss {cwire*cap_scale}
Cw_t42 t42 vss {cwire*cap_scale}
Cw_t43 t43 vss {cwire*cap_scale}
Cw_t44 t44 vss {cwire*cap_scale}
Cw_t45 t45 vss {cwire*cap_scale}
Cw_t46 t46 vss {cwire*cap_scale}
Cw_t47 t47 vss {cwire*cap_scale}
Cw_t48 t48 vss {cwire*cap_scale}
Cw_t49 t49 vss {cwire*cap_scale}
Cw_t50 t50 vss {cwire*cap_scale}
Cw_t51 t51 vss {cwire*cap_scale}
Cw_t52 t52 vss {cwire*cap_scale}
Cw_t53 t53 vss {cwire*cap_scale}
Cw_t54 t54 vss {cwire*cap_scale}
Cw_t55 t55 vss {cwire*cap_scale}
Cw_t56 t56 vss {cwire*cap_scale}
Cw_t57 t57 vss {cwire*cap_scale}
Cw_t58 t58 vss {cwire*cap_scale}
Cw_t59 t59 vss {cwire*cap_scale}
Cw_t60 t60 vss {cwire*cap_scale}
Cw_t61 t61 vss {cwire*cap_scale}
Cw_t62 t62 vss {cwire*cap_scale}
Cw_t63 t63 vss {cwire*cap_scale}

* pass-gate tree, code0 at the taps
* code0, 4 fins, about 2.5 kohm a gate at ss 125 C
Xm0_0 t0 t1 codebuf0 codeb0 n0_0 vss vref_mux nfin=4
Xm0_1 t2 t3 codebuf0 codeb0 n0_1 vss vref_mux nfin=4
Xm0_2 t4 t5 codebuf0 codeb0 n0_2 vss vref_mux nfin=4
Xm0_3 t6 t7 codebuf0 codeb0 n0_3 vss vref_mux nfin=4
Xm0_4 t8 t9 codebuf0 codeb0 n0_4 vss vref_mux nfin=4
Xm0_5 t10 t11 codebuf0 codeb0 n0_5 vss vref_mux nfin=4
Xm0_6 t12 t13 codebuf0 codeb0 n0_6 vss vref_mux nfin=4
Xm0_7 t14 t15 codebuf0 codeb0 n0_7 vss vref_mux nfin=4
Xm0_8 t16 t17 codebuf0 codeb0 n0_8 vss vref_mux nfin=4
Xm0_9 t18 t19 codebuf0 codeb0 n0_9 vss vref_mux nfin=4
Xm0_10 t20 t21 codebuf0 codeb0 n0_10 vss vref_mux nfin=4
Xm0_11 t22 t23 codebuf0 codeb0 n0_11 vss vref_mux nfin=4
Xm0_12 t24 t25 codebuf0 codeb0 n0_12 vss vref_mux nfin=4
Xm0_13 t26 t27 codebuf0 codeb0 n0_13 vss vref_mux nfin=4
Xm0_14 t28 t29 codebuf0 codeb0 n0_14 vss vref_mux nfin=4
Xm0_15 t30 t31 codebuf0 codeb0 n0_15 vss vref_mux nfin=4
Xm0_16 t32 t33 codebuf0 codeb0 n0_16 vss vref_mux nfin=4
Xm0_17 t34 t35 codebuf0 codeb0 n0_17 vss vref_mux nfin=4
Xm0_18 t36 t37 codebuf0 codeb0 n0_18 vss vref_mux nfin=4
Xm0_19 t38 t39 codebuf0 codeb0 n0_19 vss vref_mux nfin=4
Xm0_20 t40 t41 codebuf0 codeb0 n0_20 vss vref_mux nfin=4
Xm0_21 t42 t43 codebuf0 codeb0 n0_21 vss vref_mux nfin=4
Xm0_22 t44 t45 codebuf0 codeb0 n0_22 vss vref_mux nfin=4
Xm0_23 t46 t47 codebuf0 codeb0 n0_23 vss vref_mux nfin=4
Xm0_24 t48 t49 codebuf0 codeb0 n0_24 vss vref_mux nfin=4
Xm0_25 t50 t51 codebuf0 codeb0 n0_25 vss vref_mux nfin=4
Xm0_26 t52 t53 codebuf0 codeb0 n0_26 vss vref_mux nfin=4
Xm0_27 t54 t55 codebuf0 codeb0 n0_27 vss vref_mux nfin=4
Xm0_28 t56 t57 codebuf0 codeb0 n0_28 vss vref_mux nfin=4
Xm0_29 t58 t59 codebuf0 codeb0 n0_29 vss vref_mux nfin=4
Xm0_30 t60 t61 codebuf0 codeb0 n0_30 vss vref_mux nfin=4
Xm0_31 t62 t63 codebuf0 codeb0 n0_31 vss vref_mux nfin=4
Cw_n0_0 n0_0 vss {cwire*cap_scale}
Cw_n0_1 n0_1 vss {cwire*cap_scale}
Cw_n0_2 n0_2 vss {cwire*cap_scale}
Cw_n0_3 n0_3 vss {cwire*cap_scale}
Cw_n0_4 n0_4 vss {cwire*cap_scale}
Cw_n0_5 n0_5 vss {cwire*cap_scale}
Cw_n0_6 n0_6 vss {cwire*cap_scale}
Cw_n0_7 n0_7 vss {cwire*cap_scale}
Cw_n0_8 n0_8 vss {cwire*cap_scale}
Cw_n0_9 n0_9 vss {cwire*cap_scale}
Cw_n0_10 n0_10 vss {cwire*cap_scale}
Cw_n0_11 n0_11 vss {cwire*cap_scale}
Cw_n0_12 n0_12 vss {cwire*cap_scale}
Cw_n0_13 n0_13 vss {cwire*cap_scale}
Cw_n0_14 n0_14 vss {cwire*cap_scale}
Cw_n0_15 n0_15 vss {cwire*cap_scale}
Cw_n0_16 n0_16 vss {cwire*cap_scale}
Cw_n0_17 n0_17 vss {cwire*cap_scale}
Cw_n0_18 n0_18 vss {cwire*cap_scale}
Cw_n0_19 n0_19 vss {cwire*cap_scale}
Cw_n0_20 n0_20 vss {cwire*cap_scale}
Cw_n0_21 n0_21 vss {cwire*cap_scale}
Cw_n0_22 n0_22 vss {cwire*cap_scale}
Cw_n0_23 n0_23 vss {cwire*cap_scale}
Cw_n0_24 n0_24 vss {cwire*cap_scale}
Cw_n0_25 n0_25 vss {cwire*cap_scale}
Cw_n0_26 n0_26 vss {cwire*cap_scale}
Cw_n0_27 n0_27 vss {cwire*cap_scale}
Cw_n0_28 n0_28 vss {cwire*cap_scale}
Cw_n0_29 n0_29 vss {cwire*cap_scale}
Cw_n0_30 n0_30 vss {cwire*cap_scale}
Cw_n0_31 n0_31 vss {cwire*cap_scale}
* code1, 4 fins, about 2.5 kohm a gate at ss 125 C
Xm1_0 n0_0 n0_1 codebuf1 codeb1 n1_0 vss vref_mux nfin=4
Xm1_1 n0_2 n0_3 codebuf1 codeb1 n1_1 vss vref_mux nfin=4
Xm1_2 n0_4 n0_5 codebuf1 codeb1 n1_2 vss vref_mux nfin=4
Xm1_3 n0_6 n0_7 codebuf1 codeb1 n1_3 vss vref_mux nfin=4
Xm1_4 n0_8 n0_9 codebuf1 codeb1 n1_4 vss vref_mux nfin=4
Xm1_5 n0_10 n0_11 codebuf1 codeb1 n1_5 vss vref_mux nfin=4
Xm1_6 n0_12 n0_13 codebuf1 codeb1 n1_6 vss vref_mux nfin=4
Xm1_7 n0_14 n0_15 codebuf1 codeb1 n1_7 vss vref_mux nfin=4
Xm1_8 n0_16 n0_17 codebuf1 codeb1 n1_8 vss vref_mux nfin=4
Xm1_9 n0_18 n0_19 codebuf1 codeb1 n1_9 vss vref_mux nfin=4
Xm1_10 n0_20 n0_21 codebuf1 codeb1 n1_10 vss vref_mux nfin=4
Xm1_11 n0_22 n0_23 codebuf1 codeb1 n1_11 vss vref_mux nfin=4
Xm1_12 n0_24 n0_25 codebuf1 codeb1 n1_12 vss vref_mux nfin=4
Xm1_13 n0_26 n0_27 codebuf1 codeb1 n1_13 vss vref_mux nfin=4
Xm1_14 n0_28 n0_29 codebuf1 codeb1 n1_14 vss vref_mux nfin=4
Xm1_15 n0_30 n0_31 codebuf1 codeb1 n1_15 vss vref_mux nfin=4
Cw_n1_0 n1_0 vss {cwire*cap_scale}
Cw_n1_1 n1_1 vss {cwire*cap_scale}
Cw_n1_2 n1_2 vss {cwire*cap_scale}
Cw_n1_3 n1_3 vss {cwire*cap_scale}
Cw_n1_4 n1_4 vss {cwire*cap_scale}
Cw_n1_5 n1_5 vss {cwire*cap_scale}
Cw_n1_6 n1_6 vss {cwire*cap_scale}
Cw_n1_7 n1_7 vss {cwire*cap_scale}
Cw_n1_8 n1_8 vss {cwire*cap_scale}
Cw_n1_9 n1_9 vss {cwire*cap_scale}
Cw_n1_10 n1_10 vss {cwire*cap_scale}
Cw_n1_11 n1_11 vss {cwire*cap_scale}
Cw_n1_12 n1_12 vss {cwire*cap_scale}
Cw_n1_13 n1_13 vss {cwire*cap_scale}
Cw_n1_14 n1_14 vss {cwire*cap_scale}
Cw_n1_15 n1_15 vss {cwire*cap_scale}
* code2, 8 fins, about 1.2 kohm a gate at ss 125 C
Xm2_0 n1_0 n1_1 codebuf2 codeb2 n2_0 vss vref_mux nfin=8
Xm2_1 n1_2 n1_3 codebuf2 codeb2 n2_1 vss vref_mux nfin=8
Xm2_2 n1_4 n1_5 codebuf2 codeb2 n2_2 vss vref_mux nfin=8
Xm2_3 n1_6 n1_7 codebuf2 codeb2 n2_3 vss vref_mux nfin=8
Xm2_4 n1_8 n1_9 codebuf2 codeb2 n2_4 vss vref_mux nfin=8
Xm2_5 n1_10 n1_11 codebuf2 codeb2 n2_5 vss vref_mux nfin=8
Xm2_6 n1_12 n1_13 codebuf2 codeb2 n2_6 vss vref_mux nfin=8
Xm2_7 n1_14 n1_15 codebuf2 codeb2 n2_7 vss vref_mux nfin=8
Cw_n2_0 n2_0 vss {cwire*cap_scale}
Cw_n2_1 n2_1 vss {cwire*cap_scale}
Cw_n2_2 n2_2 vss {cwire*cap_scale}
Cw_n2_3 n2_3 vss {cwire*cap_scale}
Cw_n2_4 n2_4 vss {cwire*cap_scale}
Cw_n2_5 n2_5 vss {cwire*cap_scale}
Cw_n2_6 n2_6 vss {cwire*cap_scale}
Cw_n2_7 n2_7 vss {cwire*cap_scale}
* code3, 8 fins, about 1.2 kohm a gate at ss 125 C
Xm3_0 n2_0 n2_1 codebuf3 codeb3 n3_0 vss vref_mux nfin=8
Xm3_1 n2_2 n2_3 codebuf3 codeb3 n3_1 vss vref_mux nfin=8
Xm3_2 n2_4 n2_5 codebuf3 codeb3 n3_2 vss vref_mux nfin=8
Xm3_3 n2_6 n2_7 codebuf3 codeb3 n3_3 vss vref_mux nfin=8
Cw_n3_0 n3_0 vss {cwire*cap_scale}
Cw_n3_1 n3_1 vss {cwire*cap_scale}
Cw_n3_2 n3_2 vss {cwire*cap_scale}
Cw_n3_3 n3_3 vss {cwire*cap_scale}
* code4, 16 fins, about 0.6 kohm a gate at ss 125 C
Xm4_0 n3_0 n3_1 codebuf4 codeb4 n4_0 vss vref_mux nfin=16
Xm4_1 n3_2 n3_3 codebuf4 codeb4 n4_1 vss vref_mux nfin=16
Cw_n4_0 n4_0 vss {cwire*cap_scale}
Cw_n4_1 n4_1 vss {cwire*cap_scale}
* code5, 16 fins, about 0.6 kohm a gate at ss 125 C
Xm5_0 n4_0 n4_1 codebuf5 codeb5 vref vss vref_mux nfin=16
Cw_vref vref vss {cwire*cap_scale}

* decoupling in code-switched segments
* The far plates follow the code, so the capacitors divide the supply in the
* same ratio as the string and vref tracks a supply ramp without an RC lag.
* Chigh and Clow are set about 10 fF below the string's ratio, for the tree's own
* capacitance (mostly the on path's gate overlap), from the supply-ramp response.
Chigh vref vdd {1.32e-14*cap_scale}
Clow vref vss {1.97e-13*cap_scale}
Cseg0 vref codebuf0 {1.25e-15*cap_scale}
Cseg1 vref codebuf1 {2.5e-15*cap_scale}
Cseg2 vref codebuf2 {5e-15*cap_scale}
Cseg3 vref codebuf3 {1e-14*cap_scale}
Cseg4 vref codebuf4 {2e-14*cap_scale}
Cseg5 vref codebuf5 {4e-14*cap_scale}

.ends vref_dac
