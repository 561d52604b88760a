* Two levels, as in the macro: a top whose blocks take VDD and VDDA, and a leaf of devices
.subckt leaf A Y VDD VSS
* DELAY
XP1 M A VDD VDD sg13_lv_pmos w=0.6u l=0.25u          $ long l for delay
XN1 M A VSS VSS sg13_lv_nmos w=0.3u l=0.25u

* DRIVER
XP2 Y M VDD VDD sg13_lv_pmos w=3u l=0.13u
XN2 Y M VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XTIE T VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
CY Y VSS 15f
.ends

.subckt top A Y VDD VDDA VSS
XCTL A B VDD VSS ctrl
XLEAF B C VDD VSS leaf
XCOL0 C Y VDD VDDA VSS column
XSW C VDDA VSS switch_driver    $ on the switches' own rail
CB B VSS 8f
.ends
