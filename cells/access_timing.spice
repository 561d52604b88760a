.subckt access_timing CLK GO WE_Q PRE_N WLE WWLE WEN RREF SAE ROWEN VDD VSS

* CLOCK DELAY, HOLDS THE WINDOW SHUT UNTIL GO AND A_Q HAVE SETTLED
* With four stages CKD rose together with GO at ss_cold and 10 ps ahead of A_Q, so a GO falling after
* an access left EN only 8 ps from a glitch. Six stages put CKD after both flip-flop outputs at every
* corner. The predecode is covered later, by ROWEN and the decoder's enable buffer.
XPC0 CLKB CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNC0 CLKB CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPC1 CK1 CLKB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNC1 CK1 CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPC2 CK2 CK1 VDD VDD sg13_lv_pmos w=0.6u l=0.25u          $ long l for delay
XNC2 CK2 CK1 VSS VSS sg13_lv_nmos w=0.3u l=0.25u
XPC3 CK3 CK2 VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XNC3 CK3 CK2 VSS VSS sg13_lv_nmos w=0.3u l=0.25u
XPC4 CK4 CK3 VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XNC4 CK4 CK3 VSS VSS sg13_lv_nmos w=0.3u l=0.25u
XPC5 CKD CK4 VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XNC5 CKD CK4 VSS VSS sg13_lv_nmos w=0.3u l=0.25u

* WRITE ENABLE COMPLEMENT
XPWE WEB WE_Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNWE WEB WE_Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* ACCESS WINDOW: GO AND CLOCK HIGH AFTER THE DELAY
XPE1 ENB GO VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XPE2 ENB CLK VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XPE3 ENB CKD VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XNE1 ENB GO NE1 VSS sg13_lv_nmos w=0.9u l=0.13u
XNE2 NE1 CLK NE2 VSS sg13_lv_nmos w=0.9u l=0.13u
XNE3 NE2 CKD VSS VSS sg13_lv_nmos w=0.9u l=0.13u
XPE4 EN ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNE4 EN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* READ DONE LATCH, SET BY THE SENSE ENABLE, CLEARED WHILE CLK IS LOW
XPD1 PD1 DONEB VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XPD2 DONE CLKB PD1 VDD sg13_lv_pmos w=0.8u l=0.13u
XND1 DONE DONEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XND2 DONE CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD3 PD3 DONE VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XPD4 DONEB SET PD3 VDD sg13_lv_pmos w=0.8u l=0.13u
XND3 DONEB DONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XND4 DONEB SET VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPR1 PR1 DONEB VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XPR2 RDONE WE_Q PR1 VDD sg13_lv_pmos w=0.8u l=0.13u
XNR1 RDONE DONEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNR2 RDONE WE_Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* GATED WINDOW, CLOSED BY A FINISHED READ
XPG1 PG1 ENB VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XPG2 ENG RDONE PG1 VDD sg13_lv_pmos w=0.8u l=0.13u
XNG1 ENG ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNG2 ENG RDONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* ROW ENABLE, OPENS WITH THE WINDOW, CLOSES WITH A FINISHED READ ONCE THE REPLICA ROW HAS FALLEN
* ROWEN = WDDD | (EN & !RDONE) in one gate, so it opens straight from EN and WLB keeps its lead over WL.
* A finished read lets WLB rise even while the clock stays high. With the plain window, NI stayed off for
* the whole high phase and a stored zero drifted 105 mV in 1 us at ff_hot. ROWEN can fall just ahead of
* PRE_N at ff_hot; WLB still rises after precharge has started because of the decoder's delay.
XPRD RDONEB RDONE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNRD RDONEB RDONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPO1 PO1 EN VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XPO1B PO1 RDONEB VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XPO2 ROWENB WDDD PO1 VDD sg13_lv_pmos w=0.8u l=0.13u
XNO1 ROWENB EN NO1 VSS sg13_lv_nmos w=0.6u l=0.13u
XNO1B NO1 RDONEB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XNO2 ROWENB WDDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPO3 ROWEN ROWENB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNO3 ROWEN ROWENB VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* WORDLINE ENABLE, EIGHT SLOW STAGES AFTER THE WINDOW SO THE ROW AND WLB SETTLE FIRST
* Six stages left WLB only 37 ps ahead of WL at sf_cold, which extracted wire on WLB can invert. The
* chain delays the opening only: WLEI is a NOR of W5B and the window's complement, so it falls two fast
* stages after the window closes. With the whole chain on the closing edge too, a read kept its row open 1 ns past SAE and ran
* the bitlines down to 0.3 V, 20 uW of precharge at tt.
XPW1 W1 ENG VDD VDD sg13_lv_pmos w=0.6u l=0.25u          $ long l for delay
XNW1 W1 ENG VSS VSS sg13_lv_nmos w=0.3u l=0.25u
XPW2 W2 W1 VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XNW2 W2 W1 VSS VSS sg13_lv_nmos w=0.3u l=0.25u
XPW3 W3 W2 VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XNW3 W3 W2 VSS VSS sg13_lv_nmos w=0.3u l=0.25u
XPW4 W4 W3 VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XNW4 W4 W3 VSS VSS sg13_lv_nmos w=0.3u l=0.25u
XPW5 W5 W4 VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XNW5 W5 W4 VSS VSS sg13_lv_nmos w=0.3u l=0.25u
XPW5A W5A W5 VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XNW5A W5A W5 VSS VSS sg13_lv_nmos w=0.3u l=0.25u
XPW5B W5B W5A VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XNW5B W5B W5A VSS VSS sg13_lv_nmos w=0.3u l=0.25u
XPWC ENGB ENG VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNWC ENGB ENG VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPW6 PW6 ENGB VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XPW6A WLEI W5B PW6 VDD sg13_lv_pmos w=2.4u l=0.13u        $ last to arrive, next to the output
XNW6 WLEI W5B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XNW6A WLEI ENGB VSS VSS sg13_lv_nmos w=0.6u l=0.13u      $ closes the row as the window closes
XPW7 WLEB WLEI VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNW7 WLEB WLEI VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPW8 WLE WLEB VDD VDD sg13_lv_pmos w=3u l=0.13u           $ 16 wordline drivers and the decoder wire
XNW8 WLE WLEB VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* WRITE WORDLINE ENABLE
XPWW1 WWLEB WLEI VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XPWW2 WWLEB WE_Q VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XNWW1 WWLEB WLEI NWW VSS sg13_lv_nmos w=1.2u l=0.13u
XNWW2 NWW WE_Q VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPWW3 WWLE WWLEB VDD VDD sg13_lv_pmos w=3u l=0.13u
XNWW3 WWLE WWLEB VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* READ REFERENCE ENABLE, FROM THE BUFFERED WLE SO IT RISES WITH THE ROW
XPRF1 RREFB WLE VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XPRF2 RREFB WEB VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XNRF1 RREFB WLE NRF VSS sg13_lv_nmos w=1.2u l=0.13u
XNRF2 NRF WEB VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPRF3 RREF RREFB VDD VDD sg13_lv_pmos w=3u l=0.13u        $ 32 reference gates across 16 columns
XNRF3 RREF RREFB VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* REPLICA WORDLINE, SAME GATE AND DRIVER AS A ROW
XPRW1 RWLB WLE VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XPRW2 RWLB WEB VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XNRW1 RWLB WLE NRW VSS sg13_lv_nmos w=0.6u l=0.13u
XNRW2 NRW WEB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPRW3 RWL RWLB VDD VDD sg13_lv_pmos w=1.6u l=0.13u
XNRW3 RWL RWLB VSS VSS sg13_lv_nmos w=0.8u l=0.13u
CRWL RWL VSS 15f                                          $ wire estimate, one row of 16 columns

* REPLICA BITLINE
* Eight cell read paths in parallel discharge a bitline copy at eight times the cell rate, so SAE
* fires while the bitlines are still near 1 V, where the NMOS input pair works.
XPRB RBL PRE_NI VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XRA1 RBL RWL RA1 VSS sg13_lv_nmos w=0.15u l=0.2u
XRB1 RA1 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRA2 RBL RWL RA2 VSS sg13_lv_nmos w=0.15u l=0.2u
XRB2 RA2 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRA3 RBL RWL RA3 VSS sg13_lv_nmos w=0.15u l=0.2u
XRB3 RA3 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRA4 RBL RWL RA4 VSS sg13_lv_nmos w=0.15u l=0.2u
XRB4 RA4 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRA5 RBL RWL RA5 VSS sg13_lv_nmos w=0.15u l=0.2u
XRB5 RA5 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRA6 RBL RWL RA6 VSS sg13_lv_nmos w=0.15u l=0.2u
XRB6 RA6 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRA7 RBL RWL RA7 VSS sg13_lv_nmos w=0.15u l=0.2u
XRB7 RA7 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRA8 RBL RWL RA8 VSS sg13_lv_nmos w=0.15u l=0.2u
XRB8 RA8 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRL0 RBL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.2u
XRL1 RBL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.2u
XRL2 RBL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.2u
XRL3 RBL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.2u
XRL4 RBL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.2u
XRL5 RBL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.2u
XRL6 RBL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.2u
XRL7 RBL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.2u
XRL8 RBL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.2u
XRIN VSS RBL VSS VSS sg13_lv_nmos w=2u l=0.5u            $ 1.0 um2 of gate, above the 0.6 um2 sense input on BL, so SAE errs late
CRBL RBL VSS 26f                                          $ 9 fF of wire estimate left SAE early for the drawn column, whose bitlines carry 34 fF, and its split below the sense offset

* SENSE ENABLE
XPS1 S1 RBL VDD VDD sg13_lv_pmos w=0.9u l=0.13u
XNS1 S1 RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u         $ high threshold, trips early on a falling RBL
XPS2 S2 S1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNS2 S2 S1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPS3 SAE S2 VDD VDD sg13_lv_pmos w=6u l=0.13u            $ 16 sense amplifier tails and wire
XNS3 SAE S2 VSS VSS sg13_lv_nmos w=3u l=0.13u

* READ DONE, TWO SLOW STAGES AFTER SAE
* The sense amplifiers have decided by then. Four stages kept the row open while the drawn bitlines ran
* down to 0.1 V, and the active power rose past 200 uW at tt.
XPS4 S4 SAE VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XNS4 S4 SAE VSS VSS sg13_lv_nmos w=0.3u l=0.25u
XPS5 SET S4 VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XNS5 SET S4 VSS VSS sg13_lv_nmos w=0.3u l=0.25u

* REPLICA ROW FOR READS AND WRITES, SAME GATE, DRIVER AND WIRE AS A ROW
XPRA1 RWAB WLE VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XPRA2 RWAB VDD VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XNRA1 RWAB WLE NRA VSS sg13_lv_nmos w=0.6u l=0.13u
XNRA2 NRA VDD VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPRA3 RWA RWAB VDD VDD sg13_lv_pmos w=1.6u l=0.13u
XNRA3 RWA RWAB VSS VSS sg13_lv_nmos w=0.8u l=0.13u
CRWA RWA VSS 12f                                          $ wire estimate, one row of 16 columns
XRAG0 VSS RWA VSS VSS sg13_lv_nmos w=2.4u l=0.13u         $ gates of 16 access devices
XRAG1 VSS RWA VSS VSS sg13_lv_nmos w=2.4u l=0.13u

* RELEASE DELAYS AFTER THE REPLICA ROW FALLS
XPD11 D1 RWA VDD VDD sg13_lv_pmos w=0.6u l=0.25u          $ long l, margin over the slowest row
XND11 D1 RWA VSS VSS sg13_lv_nmos w=0.3u l=0.25u
XPD12 D2 D1 VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XND12 D2 D1 VSS VSS sg13_lv_nmos w=0.3u l=0.25u
XPD13 D3 D2 VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XND13 D3 D2 VSS VSS sg13_lv_nmos w=0.3u l=0.25u
XPD14 WD D3 VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XND14 WD D3 VSS VSS sg13_lv_nmos w=0.3u l=0.25u
XPD15 D5 WD VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XND15 D5 WD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD16 D6 D5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XND16 D6 D5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD17 D7 D6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XND17 D7 D6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD18 WDD D7 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XND18 WDD D7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD19 D9 WDD VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XND19 D9 WDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD20 WDDD D9 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XND20 WDDD D9 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* WRITE DRIVER ENABLE, RELEASED AFTER THE WORDLINES FALL
XPX1 PX1 ENG VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XPX2 XW WD PX1 VDD sg13_lv_pmos w=0.8u l=0.13u
XNX1 XW ENG VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNX2 XW WD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPX3 PX3 XW VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XPX4 WENI WEB PX3 VDD sg13_lv_pmos w=0.8u l=0.13u
XNX3 WENI XW VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNX4 WENI WEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPX5 WENB WENI VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XNX5 WENB WENI VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XPX6 WEN WENB VDD VDD sg13_lv_pmos w=3u l=0.13u
XNX6 WEN WENB VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* PRECHARGE OFF, FROM THE WINDOW UNTIL THE WRITE DRIVERS HAVE RELEASED
XPP1 PP1 ENG VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XPP2 PREB WDD PP1 VDD sg13_lv_pmos w=0.8u l=0.13u
XNP1 PREB ENG VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNP2 PREB WDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPP3 PRE_NI PREB VDD VDD sg13_lv_pmos w=1u l=0.13u
XNP3 PRE_NI PREB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPP4 PREB2 PRE_NI VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XNP4 PREB2 PRE_NI VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XPP5 PRE_N PREB2 VDD VDD sg13_lv_pmos w=6u l=0.13u        $ 48 precharge gates across 16 columns
XNP5 PRE_N PREB2 VSS VSS sg13_lv_nmos w=3u l=0.13u
.ends
