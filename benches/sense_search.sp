Offset search of the column's sense amplifier with its extracted load

.include @HEADER@
@AMPLIFIER@

.option noinit
.param stored=1

VVDD VDD 0 {vdd}
@INSTANCE@

* DRIVE
* The bitlines are held through 1 Mohm, so their own capacitance takes the kickback of the input
* pair as in a read. The column's cells, precharge and write devices are left out, because their
* leakage through the hold resistors moved the bitlines by up to 26 mV away from the sources at ff_hot.
RFBL xcol.bl FBL 1meg
VFBL FBL 0 0
RFBLB xcol.blb FBLB 1meg
VFBLB FBLB 0 0
VFSAE SAE 0 PWL(0 0 1 0)

* OUTPUT LATCH AS BEFORE THE READ
.ic v(xcol.xsa.latch)={(1-stored)*vdd} v(xcol.xsa.latch_n)={stored*vdd}

.save v(vdd) v(sae) v(xcol.xsa.set_n) v(xcol.xsa.reset_n)
.end
