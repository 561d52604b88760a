Switch gate driver alone: sleep entry, standby current from VDDA and wake, with its load in the macro

.option method=gear
.param vdd=1.2
.param vdd_ratio=1                  $ VDD over VDDA, the higher of the two at the corner's supply
.param vdd_logic={vdd*min(1,vdd_ratio)}
.param vdd_array={vdd*min(1,1/vdd_ratio)}
.param wake_at=50n

* SUPPLIES
* The driver's VDDA has a source of its own, so its current is counted apart from the load's rail.
VVDD VDD 0 {vdd_logic}
VVDDA VDDA 0 {vdd_array}
VLOAD VDDL 0 {vdd_array}

* INPUTS FROM SRAM_CTRL ON VDD
* Awake until SLPR rises at 2 ns (entry), asleep until SLPR falls at wake_at.
VSLPR SLPR_S 0 PWL(0 0 2n 0 2.1n {vdd_logic} {wake_at} {vdd_logic} {wake_at+0.1n} 0)
VSLPNR SLP_NR_S 0 PWL(0 {vdd_logic} 2n {vdd_logic} 2.1n 0 {wake_at} 0 {wake_at+0.1n} {vdd_logic})
XBSLPR SLPR SLPR_S VDD 0 sg13g2_buf_1
XBSLPNR SLP_NR SLP_NR_S VDD 0 sg13g2_buf_1

* DRIVER
XSW SLPR SLP_NR SLP SLP_N VDDA 0 switch_driver

* LOAD, 16 MAIN SWITCHES OF EACH KIND AND 15 FF OF WIRE
* One device stands for the 16 gates of each kind (svl_upper and svl_lower XMAIN), with its channel on
* the rail under it. tests/test_switch_driver.py holds the sizes to the cells.
XLSLP VDDL SLP VDDL VDDL sg13_lv_pmos w=32u l=0.4u ng=16
XLSLPN 0 SLP_N 0 0 sg13_lv_nmos w=24u l=0.13u ng=16
CWSLP SLP 0 15f
CWSLPN SLP_N 0 15f

.control
set num_threads=1
save v(vdd) v(vdda) v(slpr) v(slp) v(slp_n) i(vvdda)

* SLEEP ENTRY AND WAKE
tran 10p 70n
let half = 0.5 * v(vdd)[0]
let low = 0.1 * v(vdda)[0]
let high = 0.9 * v(vdda)[0]
meas tran entry_time trig v(slpr) val=$&half rise=1 targ v(slp) val=$&high rise=1
meas tran wake_slp_time trig v(slpr) val=$&half fall=1 targ v(slp) val=$&low fall=1
meas tran wake_slp_n_time trig v(slpr) val=$&half fall=1 targ v(slp_n) val=$&high rise=1
let entry_ns = entry_time * 1e9
let wake_slp_ns = wake_slp_time * 1e9
let wake_slp_n_ns = wake_slp_n_time * 1e9
echo "entry_ns = $&entry_ns"
echo "wake_slp_ns = $&wake_slp_ns"
echo "wake_slp_n_ns = $&wake_slp_n_ns"

* STANDBY
* The edges are timed in a run of their own, because the long steps of this one cost them 2 to 4 %.
* The stack node of the SLP pull-down settles through leakage alone, in about 100 us at tt, and the
* two windows tell a settled current from one still falling.
alterparam wake_at=1
reset
tran 10p 2m 0 20u
meas tran standby_early avg i(vvdda) from=1m to=1.5m
meas tran standby_current avg i(vvdda) from=1.5m to=2m
meas tran slp_standby find v(slp) at=2m
meas tran slp_n_standby find v(slp_n) at=2m
let standby_na = -standby_current * 1e9
let standby_early_na = -standby_early * 1e9
let vdda_level = v(vdda)[0]
echo "standby_na = $&standby_na"
echo "standby_early_na = $&standby_early_na"
echo "vdda_level = $&vdda_level"
.endc
.end
