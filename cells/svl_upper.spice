.subckt svl_upper VDDA VDDC SLP VSS

XMAIN VDDC SLP VDDA VDDA sg13_lv_pmos w=2u l=0.4u     $ long l cuts its off current four times, 3 kohm on at tt
XWEAK VDDA VDDA VDDC VSS sg13_lv_nmos w=0.15u l=0.13u $ follower in reverse body bias, sets the standby drop
.ends
