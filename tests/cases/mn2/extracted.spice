* upd_domor4_1, extracted by Magic, with the MN2 line split over continuation lines
.subckt upd_domor4_1 X CLK A B C D VDD VSS
X1 gmn2 X nfoot VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X3 nfoot X gmn2 VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X7 dyn CLK VDD VDD sg13_lv_pmos ad=0.272p pd=2.28u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
* X8 VSS gmn2 dyn VSS sg13_lv_nmos w=0.5u l=0.15u
X8 VSS gmn2 dyn VSS sg13_lv_nmos
+ ad=0.17p pd=1.68u as=0.17p ps=1.68u
+ w=0.5u l=0.15u pre_layout=0
X11 VSS foot nfoot VSS sg13_lv_nmos ad=0.255p pd=2.18u as=0.1425p ps=1.13u w=0.75u l=0.2u pre_layout=0
X13 gmn2 X VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.6u pre_layout=0
X15 VDD X dyn VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X17 dyn A nfoot VSS sg13_lv_nmos ad=0.22p pd=1.38u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
Cw40 VSS dyn 1.1188e-15
Cw45 VSS gmn2 3.7383e-16
Cw53 dyn gmn2 8.38e-17
.ends
