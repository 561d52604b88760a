.subckt bitcell BL BLB WL WWL WLB VDDC VSSC VDDA VSS

* LEFT INVERTER, DRIVES Q
XPL Q QB VDDC VDDA sg13_lv_pmos w=0.15u l=0.4u        $ long l: a third of the leakage of 0.13u, weak for writes
XNL Q QB NF VSS sg13_lv_nmos w=0.2u l=0.13u           $ shortest l leaks least on this kit (reverse short-channel)
XNI NF WLB VSSC VSS sg13_lv_nmos w=0.3u l=0.13u       $ loop cut, off while the row is accessed

* RIGHT INVERTER, DRIVES QB
XPR QB Q VDDC VDDA sg13_lv_pmos w=0.15u l=0.4u        $ weak so AXR wins a written one
XNR QB Q VSSC VSS sg13_lv_nmos w=0.3u l=0.13u         $ read pull-down, sets cell current

* ACCESS
XAL BL WWL Q VSS sg13_lv_nmos w=0.3u l=0.13u          $ write only
XAR BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.2u         $ read and write, weak so the bitline falls slowly enough to sense
.ends
