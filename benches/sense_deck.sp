Sense margin of one column read through its own access path

.include @HEADER@
.include @NETLIST@
@COLUMN@
.include @STDCELL@

* The operating point of this circuit never converges by plain Newton iteration, so noopiter goes
* straight to gmin stepping, which saves about 100 iterations in every run.
.option klu noinit noopiter
.param stored=1

* SUPPLIES
VVDD VDD 0 {vdd}
VVDDA VDDA 0 {vdd}
VBENCH VB 0 {vdd}

* STATIC INPUTS, THROUGH KIT BUFFERS AS FROM THE CONTROL REGISTERS
VSHIGH HIGH_S 0 {vdd}
VSLOW LOW_S 0 0
XHGO GO HIGH_S VB 0 sg13g2_buf_1
XHWE WE_Q LOW_S VB 0 sg13g2_buf_1
XHD D LOW_S VB 0 sg13g2_buf_1
XHSLP SLP LOW_S VB 0 sg13g2_buf_1
XHSLPN SLP_N HIGH_S VB 0 sg13g2_buf_1

* CLOCK
VSCLK CLK_S 0 PWL(0 0 0.3n 0 0.35n {vdd})
XHCLK CLK CLK_S VB 0 sg13g2_buf_8

* ADDRESS OF ROW 5
XHA0 A0 HIGH_S VB 0 sg13g2_buf_1
XHA1 A1 LOW_S VB 0 sg13g2_buf_1
XHA2 A2 HIGH_S VB 0 sg13g2_buf_1
XHA3 A3 LOW_S VB 0 sg13g2_buf_1

* ACCESS PATH
XTIM CLK GO WE_Q PRE_N WLE WWLE WEN RREF SAE ROWEN VDD 0 access_timing
XDEC A0 A1 A2 A3 ROWEN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13
+ SEL14 SEL15 VDD 0 row_decoder
XWL5 SEL5 WLE WWLE WL5 WWL5 WLB5 VDD 0 wl_driver

* COLUMN
* The drivers of the unselected rows are left out and their outputs are tied to their idle levels.
XCOL 0 0 0 0 0 WL5 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 WWL5 0 0 0 0 0 0 0 0 0 0
+ VDD VDD VDD VDD VDD WLB5 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ PRE_N WEN D RREF SAE SLP SLP_N Q VDD VDDA 0 column

* GATE LOAD OF THE OTHER 15 COLUMNS AND ROW DRIVERS
* sense.py writes one kit device for each gate that a leaf cell puts on these nets, with 15 times its
* width and fingers. Source, drain and bulk sit on the rail against which the gate forms a channel,
* which gives the larger capacitance.
@LOADS@

* WIRE ESTIMATES OF THE MACRO
CWL5 WL5 0 12f
CWWL5 WWL5 0 12f
CWLB5 WLB5 0 12f
CPRE_N PRE_N 0 15f
CWEN WEN 0 15f
CRREF RREF 0 15f
CSAE SAE 0 15f
CWLE WLE 0 15f
CWWLE WWLE 0 15f
CROWEN ROWEN 0 15f

* STORED DATA
* Row 5 holds the data under test and every other row its complement, which leaks against the read.
* The output latch starts at the wrong value, so a correct Q proves that the sense amplifier set it.
* Each node is held in the operating point and let go at the first time step, as .ic would hold it.
* The levels follow VSTORED, which sense.py alters between the two reads, because a .ic value is fixed
* when the deck is parsed and alterparam needs a reset that parses the whole deck again.
VSTORED STORED 0 {stored}
BDATA DATA 0 V=v(stored)*v(vdd)
BDATA_N DATA_N 0 V=(1-v(stored))*v(vdd)
XH5Q xcol.xc5.q DATA hold
XH5QB xcol.xc5.qb DATA_N hold
XH0Q xcol.xc0.q DATA_N hold
XH0QB xcol.xc0.qb DATA hold
XH1Q xcol.xc1.q DATA_N hold
XH1QB xcol.xc1.qb DATA hold
XH2Q xcol.xc2.q DATA_N hold
XH2QB xcol.xc2.qb DATA hold
XH3Q xcol.xc3.q DATA_N hold
XH3QB xcol.xc3.qb DATA hold
XH4Q xcol.xc4.q DATA_N hold
XH4QB xcol.xc4.qb DATA hold
XH6Q xcol.xc6.q DATA_N hold
XH6QB xcol.xc6.qb DATA hold
XH7Q xcol.xc7.q DATA_N hold
XH7QB xcol.xc7.qb DATA hold
XH8Q xcol.xc8.q DATA_N hold
XH8QB xcol.xc8.qb DATA hold
XH9Q xcol.xc9.q DATA_N hold
XH9QB xcol.xc9.qb DATA hold
XH10Q xcol.xc10.q DATA_N hold
XH10QB xcol.xc10.qb DATA hold
XH11Q xcol.xc11.q DATA_N hold
XH11QB xcol.xc11.qb DATA hold
XH12Q xcol.xc12.q DATA_N hold
XH12QB xcol.xc12.qb DATA hold
XH13Q xcol.xc13.q DATA_N hold
XH13QB xcol.xc13.qb DATA hold
XH14Q xcol.xc14.q DATA_N hold
XH14QB xcol.xc14.qb DATA hold
XH15Q xcol.xc15.q DATA_N hold
XH15QB xcol.xc15.qb DATA hold
XHLATCH xcol.xsa.latch DATA_N hold
XHLATCH_N xcol.xsa.latch_n DATA hold

* The hold is the 1e10 S that ngspice puts behind a .ic, which reaches the operating point in nearly the
* same iterations. With 1e6 S the operating point of one ss_cold sample failed for a stored zero.
.subckt hold NODE LEVEL
BHOLD NODE 0 I=1e10*(1-u(time))*(v(NODE)-v(LEVEL))
.ends

.save v(vdd) v(clk) v(sae) v(xcol.bl) v(xcol.blb) v(q) v(xcol.xsa.set_n) v(xcol.xsa.reset_n)
+ v(xcol.xc5.qb) v(xcol.xc0.q) v(xcol.xc1.q) v(xcol.xc2.q) v(xcol.xc3.q) v(xcol.xc4.q) v(xcol.xc5.q) v(xcol.xc6.q) v(xcol.xc7.q)
+ v(xcol.xc8.q) v(xcol.xc9.q) v(xcol.xc10.q) v(xcol.xc11.q) v(xcol.xc12.q) v(xcol.xc13.q) v(xcol.xc14.q) v(xcol.xc15.q)
.end
