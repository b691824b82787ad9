* A small extracted netlist in the form Magic writes, for the tests of benches/vss_mesh.py:
* two cell tiles, one reference tile, a switch, a dummy tile and a MOS capacitor.
.subckt dacarray IREF OUTA VDD VSS
X0 xc0_xt0_n1 vbn__a_1_1t1 VSS__label1xt1 VSS__label1xt2 sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=10u pre_layout=0
X1 xc0_xt0_src vbn__a_1_1t2 xc0_xt0_n1 VSS__label1xt2 sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=10u pre_layout=0
X2 xc0_tail1 vcas xc0_xt0_src VSS sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=2u pre_layout=0
X3 xc1_xt0_n1 vbn VSS__label1xt3 VSS sg13_lv_nmos w=10u l=10u
X4 xc1_xt0_src vbn xc1_xt0_n1 VSS sg13_lv_nmos w=10u l=10u
X5 xc1_tail1__a_2_2t1 vcas xc1_xt0_src VSS sg13_lv_nmos w=10u l=2u
X6 xbias_r0_n1 vbn VSS__label1xt4 VSS sg13_lv_nmos w=10u l=10u
X7 xbias_r0_src vbn xbias_r0_n1 VSS sg13_lv_nmos w=10u l=10u
X8 IREF__label2xt1 vcas xbias_r0_src VSS sg13_lv_nmos w=10u l=2u
X9 OUTA xc0_sa1 xc0_tail1 VSS sg13_lv_nmos w=1u l=0.13u
X10 VSS__label1xt2 VSS VSS VSS sg13_lv_nmos w=10u l=10u
X11 VSS vbn VSS__label1xt4 VSS sg13_lv_nmos w=10u l=10u
X12 vbn xbias_sd VDD VDD sg13_lv_pmos w=2u l=2u
Rw0 VSS VSS__label1xt1 1.5
Rw1 VSS__label1xt1 VSS__label1xt2 2
Rw2 VSS__label1xt1 VSS__label1xt3 2.5
Rw3 VSS VSS__label1xt4 0.5
Rw4 vbn vbn__a_1_1t1 3
Rw5 vbn__a_1_1t1 vbn__a_1_1t2 3
Rw6 xc1_tail1 xc1_tail1__a_2_2t1 4
Rw7 IREF IREF__label2xt1 1
Cw0 VSS OUTA 1e-15
.ends dacarray
