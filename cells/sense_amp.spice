.subckt sense_amp BL BLB SAE Q VDD VSS

* STRONGARM LATCH
XTAIL TAIL SAE VSS VSS sg13_lv_nmos w=2u l=0.13u             $ resolves within 0.2 ns of SAE
XIN_REF MID_SET BL TAIL VSS sg13_lv_nmos w=1.5u l=0.4u       $ 0.6 um2 per side, kickback well under the bitline charge
XIN_CELL MID_RESET BLB TAIL VSS sg13_lv_nmos w=1.5u l=0.4u
XNL_SET SET_N RESET_N MID_SET VSS sg13_lv_nmos w=1u l=0.13u
XNL_RESET RESET_N SET_N MID_RESET VSS sg13_lv_nmos w=1u l=0.13u
XPL_SET SET_N RESET_N VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XPL_RESET RESET_N SET_N VDD VDD sg13_lv_pmos w=0.8u l=0.13u

* PRECHARGE
* The middle nodes are precharged too, so no charge from the last decision is left to bias the next.
XPRE_SET SET_N SAE VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XPRE_RESET RESET_N SAE VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XPRE_MID_SET MID_SET SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPRE_MID_RESET MID_RESET SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* SR LATCH, HOLDS Q UNTIL THE NEXT READ
XSP_SET LATCH SET_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XSP_HOLD LATCH LATCH_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XSN_HOLD LATCH LATCH_N STACK_SET VSS sg13_lv_nmos w=0.6u l=0.13u
XSN_SET STACK_SET SET_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRP_RESET LATCH_N RESET_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XRP_HOLD LATCH_N LATCH VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XRN_HOLD LATCH_N LATCH STACK_RESET VSS sg13_lv_nmos w=0.6u l=0.13u
XRN_RESET STACK_RESET RESET_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* OUTPUT DRIVER
XDP Q LATCH_N VDD VDD sg13_lv_pmos w=1.6u l=0.13u           $ kit buffer input and 5 fF of wire
XDN Q LATCH_N VSS VSS sg13_lv_nmos w=0.8u l=0.13u
.ends
