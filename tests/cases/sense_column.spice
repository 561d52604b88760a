* column cut down to three devices, in the form Magic writes
.subckt column WL5 PRE_N SAE Q VDD VDDA VSS
X0 xc5_qb WL5 blb VSS sg13_lv_nmos ad=56.25f pd=0.71u as=55.5f ps=0.74u w=0.15u l=0.2u pre_layout=0
X1 xsa_tail SAE VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X2 xsa_mid_set bl xsa_tail VSS sg13_lv_nmos ad=0.255p pd=2.18u as=0.1425p
+ ps=2.18u w=0.75u l=0.4u pre_layout=0
X3 VDD xsa_latch_n Q VDD sg13_lv_pmos ad=0.272p pd=2.28u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0
Cw0 bl xc5_q 1.5e-16
Cw1 xc5_q WL5 2e-17
Cw2 SAE xsa_tail 3e-17
Cw3 blb VSS 4e-15
Cw4 PRE_N VDDA 1e-17
.ends
