.subckt precharge_write BL BLB PRE_N WEN D RREF VDDC VSSC VDDA VDD VSS

* PRECHARGE AND EQUALISER FROM VDDC
XPBL BL PRE_N VDDC VDDA sg13_lv_pmos w=0.8u l=0.13u      $ restores 0.3 V on a bitline in under 1 ns
XPBLB BLB PRE_N VDDC VDDA sg13_lv_pmos w=0.8u l=0.13u
XPEQ BL PRE_N BLB VDDA sg13_lv_pmos w=0.4u l=0.13u       $ equaliser

* DATA GATING
XPWI WENB WEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNWI WENB WEN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPDI DB D VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNDI DB D VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* write a zero pulls BL: GBL = WEN & !D
XPG1 G1 WENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPG2 GBL D G1 VDD sg13_lv_pmos w=0.6u l=0.13u
XNG1 GBL WENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNG2 GBL D VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* write a one pulls BLB: GBLB = WEN & D
XPG3 G2 WENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPG4 GBLB DB G2 VDD sg13_lv_pmos w=0.6u l=0.13u
XNG3 GBLB WENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNG4 GBLB DB VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* WRITE DRIVERS ON VSSC
XNWBL BL GBL VSSC VSS sg13_lv_nmos w=1u l=0.13u          $ pulls a bitline to VSSC in about 1 ns
XNWBLB BLB GBLB VSSC VSS sg13_lv_nmos w=1u l=0.13u

* READ REFERENCE ON BL
* Two read paths in series, footed on VSSC like the cell. The access devices are 0.3 um long, against the
* cell's 0.2 um, because RREF rises about 60 ps ahead of WL (its driver in access_timing). The reference
* then takes about 47 % of the cell's swing by SAE at ss_cold and 40 to 45 % at the other corners, so a
* zero has the smaller split except at ss_cold.
XR1 BL RREF R1 VSS sg13_lv_nmos w=0.15u l=0.3u
XR2 R1 VDDC R2 VSS sg13_lv_nmos w=0.3u l=0.13u
XR3 R2 RREF R3 VSS sg13_lv_nmos w=0.15u l=0.3u
XR4 R3 VDDC VSSC VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
