.subckt wl_driver SEL WLE WWLE WL WWL WLB VDD VSS

* LOOP CUT
XPB WLB SEL VDD VDD sg13_lv_pmos w=0.6u l=0.13u          $ 16 NI gates and the row wire
XNB WLB SEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* READ AND WRITE WORDLINE
XPA1 WLN SEL VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XPA2 WLN WLE VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XNA1 WLN SEL NA VSS sg13_lv_nmos w=0.6u l=0.13u
XNA2 NA WLE VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPW WL WLN VDD VDD sg13_lv_pmos w=1.6u l=0.13u           $ 16 access gates and 50 um of wire in 0.2 ns
XNW WL WLN VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* WRITE WORDLINE
XPC1 WWLN SEL VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XPC2 WWLN WWLE VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XNC1 WWLN SEL NC VSS sg13_lv_nmos w=0.6u l=0.13u
XNC2 NC WWLE VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPWW WWL WWLN VDD VDD sg13_lv_pmos w=1.6u l=0.13u
XNWW WWL WWLN VSS VSS sg13_lv_nmos w=0.8u l=0.13u
.ends
