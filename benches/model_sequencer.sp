Sleep entry and wake of the control logic, two clock cycles each

.include @HEADER@
.include @NETLIST@
.include @STDCELL@
.include @LOGIC@

.option method=gear

* SUPPLIES
* The logic has a supply of its own, so that only its energy is counted.
VLOGIC VLOGIC 0 @VDD@
VBENCH VB 0 @VDD@

* HOST
* Reset ends at 15 ns and READY rises at the falling edge at 20 ns. SLEEP is sampled high at the
* falling edge F0 at 60 ns and SLPR rises at F1, 80 ns. SLEEP is sampled low at W0, 120 ns, and
* READY rises at W1, 140 ns.
VSCLK CLK_S 0 PULSE(0 @VDD@ 10n 100p 100p 9.9n 20n 10)
VSRST RST_N_S 0 PWL(0 0 15n 0 15.1n @VDD@)
VSSLEEP SLEEP_S 0 PWL(0 0 45n 0 45.1n @VDD@ 105n @VDD@ 105.1n 0)
XHCLK CLK CLK_S VB 0 sg13g2_buf_4
XHRST RST_N RST_N_S VB 0 sg13g2_buf_1
XHSLEEP SLEEP SLEEP_S VB 0 sg13g2_buf_1

* LOGIC, ITS OUTPUTS LOADED BY THE SWITCH DRIVER
XCTL CLK RST_N 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ SLEEP AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ WE_Q GO SLPR SLP_NR READY VLOGIC 0 sram_ctrl
XSW SLPR SLP_NR SLP SLP_N VB 0 switch_driver

* SWITCH GATES OF 16 COLUMNS AND WIRE
@GATES@
CWSLP SLP 0 15f
CWSLPN SLP_N 0 15f

.control
set num_threads=1
tran 100p 160n
meas tran entry_charge integ i(vlogic) from=50n to=90n
meas tran wake_charge integ i(vlogic) from=110n to=150n
meas tran slp_entry find v(slpr) at=90n
meas tran slp_wake find v(slpr) at=150n
meas tran ready_wake find v(ready) at=150n
.endc
.end
