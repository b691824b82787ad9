* A small extracted netlist of the degenerated unit in the form Magic writes: two cell tiles, one
* reference tile, the output switches of both tails, a switch driver, a dummy tile, two bias legs
* and a MOS capacitor. Each source is one drawn device of four fingers, written as four devices.
.subckt dacarray IREF OUTA OUTB DUMP VDD VSS
X0 VSS__label1xt1 net_10_20__a_1_1t0 VSS__label1xt2 rppd l=12u w=1u b=27 ps=0.18u postsim=1
X1 net_10_20__a_1_1t1 vbn__a_1_1t1 xc0_xt10_src__a_2_2t1 VSS__label1xt2 sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=8u pre_layout=0
X2 xc0_xt10_src__a_2_2t1 vbn__a_1_1t1 net_10_20__a_1_1t2 VSS__label1xt2 sg13_lv_nmos w=10u l=8u
X3 net_10_20__a_1_1t2 vbn xc0_xt10_src VSS sg13_lv_nmos w=10u l=8u
X4 xc0_xt10_src vbn net_10_20 VSS sg13_lv_nmos w=10u l=8u
X5 xc0_tail1 vcas__a_1_2t1 xc0_xt10_src__a_2_2t1 VSS sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=2u pre_layout=0
X6 xc1_xt10_deg__a_3_1t1 VSS__label1xt3 VSS rppd l=12u w=1u b=27 ps=0.18u postsim=1
X7 xc1_xt10_deg__a_3_1t1 vbn net_30_40 VSS sg13_lv_nmos w=10u l=8u
X8 net_30_40 vbn xc1_xt10_deg VSS sg13_lv_nmos w=10u l=8u
X9 xc1_xt10_deg vbn net_30_40__a_3_2t1 VSS sg13_lv_nmos w=10u l=8u
X10 net_30_40__a_3_2t1 vbn xc1_xt10_deg__a_3_1t1 VSS sg13_lv_nmos w=10u l=8u
X11 xc1_tail1__a_4_4t1 vcas net_30_40 VSS sg13_lv_nmos w=10u l=2u
X12 VSS__label1xt4 xbias_r0_deg VSS rppd l=12u w=1u b=27 ps=0.18u postsim=1
X13 xbias_r0_deg vbn xbias_r0_src VSS sg13_lv_nmos w=10u l=8u
X14 xbias_r0_src vbn xbias_r0_deg VSS sg13_lv_nmos w=10u l=8u
X15 xbias_r0_deg vbn xbias_r0_src VSS sg13_lv_nmos w=10u l=8u
X16 xbias_r0_src vbn xbias_r0_deg VSS sg13_lv_nmos w=10u l=8u
X17 IREF__label2xt1 vcas xbias_r0_src VSS sg13_lv_nmos w=10u l=2u
X18 OUTA xc0_sa1 xc0_tail1 VSS sg13_lv_nmos w=1u l=0.13u
X19 OUTB__label3xt1 xc0_sb1 xc0_tail1__a_4_5t1 VSS sg13_lv_nmos w=1u l=0.13u
X20 DUMP xc0_sd1 xc0_tail1 VSS sg13_lv_nmos w=1u l=0.13u
X21 xc1_tail1 xc1_sa1 OUTA__label4xt1 VSS sg13_lv_nmos w=1u l=0.13u
X22 OUTB xc1_sb1 xc1_tail1 VSS sg13_lv_nmos w=1u l=0.13u
X23 DUMP__label5xt1 xc1_sd1 xc1_tail1 VSS sg13_lv_nmos w=1u l=0.13u
X24 xc0_sa1 xc0_xdr1_na VSS__label1xt5 VSS sg13_lv_nmos w=0.5u l=0.13u
X25 xc0_sa1 xc0_xdr1_na vswh VDD sg13_lv_pmos w=1u l=0.13u
X26 VSS VSS VSS rppd l=12u w=1u b=27 ps=0.18u postsim=1
X27 VSS VSS VSS VSS sg13_lv_nmos w=10u l=8u
X28 VSS VSS VSS VSS sg13_lv_nmos w=10u l=8u
X29 VSS VSS VSS VSS sg13_lv_nmos w=10u l=2u
X30 xbias_leg_deg VSS__label1xt6 VSS rppd l=12u w=1u b=27 ps=0.18u postsim=1
X31 xbias_pg vbn xbias_leg_deg VSS sg13_lv_nmos w=10u l=8u
X32 xbias_leg_deg vbn xbias_pg VSS sg13_lv_nmos w=10u l=8u
X33 xbias_pg xbias_pg VDD VDD sg13_lv_pmos w=10u l=2u
X34 vcas xbias_pg VDD VDD sg13_lv_pmos w=10u l=2u
X35 VSS__label1xt7 xbias_vc_deg VSS rppd l=12u w=1u b=27 ps=0.18u postsim=1
X36 vcas vcas xbias_vc_deg VSS sg13_lv_nmos w=0.55u l=8u
X37 xbias_vc_deg vcas vcas VSS sg13_lv_nmos w=0.55u l=8u
X38 VSS vcas VSS VSS sg13_lv_nmos w=10u l=10u
Rw0 VSS VSS__label1xt1 1.5
Rw1 VSS__label1xt1 VSS__label1xt2 2
Rw2 VSS__label1xt1 VSS__label1xt3 2.5
Rw3 VSS VSS__label1xt4 0.5
Rw4 VSS__label1xt4 VSS__label1xt6 0.7
Rw5 VSS__label1xt6 VSS__label1xt7 0.9
Rw6 VSS__label1xt3 VSS__label1xt5 1.2
Rw7 vbn vbn__a_1_1t1 3
Rw8 vcas vcas__a_1_2t1 2
Rw9 net_10_20 net_10_20__a_1_1t0 0.4
Rw10 net_10_20__a_1_1t0 net_10_20__a_1_1t1 0.3
Rw11 net_10_20__a_1_1t1 net_10_20__a_1_1t2 0.3
Rw12 xc0_xt10_src xc0_xt10_src__a_2_2t1 0.2
Rw13 xc1_xt10_deg xc1_xt10_deg__a_3_1t1 0.5
Rw14 net_30_40 net_30_40__a_3_2t1 0.2
Rw15 xc0_tail1 xc0_tail1__a_4_5t1 4
Rw16 xc1_tail1 xc1_tail1__a_4_4t1 4
Rw17 IREF IREF__label2xt1 1
Rw18 OUTA OUTA__label4xt1 6
Rw19 OUTB OUTB__label3xt1 6
Rw20 DUMP DUMP__label5xt1 6
Rw21 xc0_sa1 xc0_sa1__a_5_5t1 8
Cw0 VSS OUTA 1e-15
Cw1 xc0_sa1 xc0_tail1 2e-16
Cw2 xc0_xdr1_na vbn 3e-17
Cw3 xc0_xdr1_na xc0_sa1__a_5_5t1 4e-17
Cw4 net_10_20__a_1_1t1 VSS 5e-15
.ends dacarray
