.subckt svl_lower VSSC VSS SLP_N VDDA

XMAIN VSSC SLP_N VSS VSS sg13_lv_nmos w=1.5u l=0.13u  $ read current within 30 mV, its off current sets the ff_hot lift
XWEAK VSS VSS VSSC VDDA sg13_lv_pmos w=0.3u l=0.4u    $ follower on the n-well at VDDA, sets the standby lift; a weaker one settles too slowly at ss_cold
.ends
