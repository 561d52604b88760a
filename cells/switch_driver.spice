.subckt switch_driver SLPR SLP_NR SLP SLP_N VDDA VSS

* LEVEL SHIFTER
* SLPR and SLP_NR are complements from sram_ctrl on VDD. They reach NMOS gates only, because a PMOS on
* VDDA with its gate at a VDD level 10 % low leaks fifteen times its off current at ff_hot.
XNX X SLPR VSS VSS sg13_lv_nmos w=0.6u l=0.13u        $ on in standby, beats XPX at sleep entry
XNY Y SLP_NR VSS VSS sg13_lv_nmos w=0.4u l=0.13u      $ off in standby, six times XPY at ss_cold for the wake
XPX X Y VDDA VDDA sg13_lv_pmos w=0.3u l=0.4u          $ off in standby, at long l for a tenth of the leakage
XPY Y X VDDA VDDA sg13_lv_pmos w=0.3u l=0.4u          $ on in standby, holds Y high

* SLP, 16 MAIN PMOS GATES AND 15 FF
* The wake edge is pulled down straight from SLP_NR, a stage ahead of the level shifter.
XPS SLP X VDDA VDDA sg13_lv_pmos w=0.4u l=0.13u       $ sleep entry only, small so the wake edge wins
XNS1 SLP SLP_NR NS VSS sg13_lv_nmos w=1.6u l=0.13u    $ wake edge, stacked for under half the leakage at equal drive
XNS2 NS SLP_NR VSS VSS sg13_lv_nmos w=1.6u l=0.13u

* SLP_N, 16 MAIN NMOS GATES AND 15 FF
XPSN SLP_N Y VDDA VDDA sg13_lv_pmos w=2u l=0.4u       $ wake edge in 1 ns at ss_cold, long l as it is off in standby
XNSN SLP_N Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u      $ sleep entry only, small gate leakage in standby
.ends
