Wordline write margin of one cell, a write pulse of reduced wordline level

.include @HEADER@
.include @NETLIST@
@BITCELL@

.option noinit
.param data=0 level={vdd}

* SUPPLIES, ACTIVE RAILS
VVDDC VDDC 0 {vdd}
VVDDA VDDA 0 {vdd}

* BITLINES
* Both lines start precharged. The write driver pulls one of them to VSSC through about the on
* resistance of its 1 um NMOS, and the other floats on the bitline capacitance.
CBL BL 0 20f
CBLB BLB 0 20f
RBL BL 0 {data > 0.5 ? 1e12 : 1.5k}
RBLB BLB 0 {data > 0.5 ? 1.5k : 1e12}

* WORDLINES
* WLB falls before and rises after the write wordlines, as the row's own timing orders them. The
* pulse is 5 ns, shorter than the write window at 50 MHz.
VWLB WLBS 0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0 6.3n 0 6.35n {vdd})
RWLB WLBS WLB 1k
VWL WLS 0 PWL(0 0 0.8n 0 0.85n {level} 5.8n {level} 5.85n 0)
RWL WLS WL 300
RWWL WLS WWL 300
CWL WL 0 15f
CWWL WWL 0 15f

* CELL
XC BL BLB WL WWL WLB VDDC 0 VDDA 0 bitcell

* STORED DATA, THE COMPLEMENT OF THE WRITTEN VALUE
.ic v(xc.q)={(1-data)*vdd} v(xc.qb)={data*vdd} v(bl)={vdd} v(blb)={vdd}

.save v(xc.q) v(xc.qb) v(wl)
.end
