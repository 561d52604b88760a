Periphery current in standby
============================

In standby the array, its switches and its bitlines draw from VDDA, and that is the bound figure. The
periphery on VDD stays powered, keeps the wordlines low and holds the control state, so its leakage is
reported beside the array figure and not bound.

We traced the VDD current of the sleeping macro block by block with ``make periphery-standby``
(tools/periphery_standby.py, output runs/periphery_standby.csv). It runs the standby bench on a copy of
the macro in which each block's VDD pin sits behind its own meter, and averages each meter over the last
tenth of the 15 ms sleep, as the standby bench does for its figures. These are schematic figures with
nominal devices, columns holding all zeros. The switch gate drivers are on VDDA and are not in the
table (see below).

.. list-table:: VDD current in standby, pA per bit of the 256-bit array
   :header-rows: 1

   * - Block
     - tt
     - ff_hot
   * - sram_ctrl
     - 39.1
     - 2252
   * - access_timing
     - 15.7
     - 883
   * - row_decoder
     - 7.6
     - 465
   * - 16 wordline drivers
     - 15.0
     - 893
   * - data gating of precharge_write, 16 columns
     - 3.2
     - 276
   * - 16 sense amplifiers with their output latches
     - 17.4
     - 1041
   * - total, VDD supply
     - 98.0
     - 5811

The blocks add up to the supply current to the last printed digit at both corners.

The wordline drivers' share includes the gate current of the NI devices, which they feed on WLB. That
current belongs to the array, so the standby bench takes it from the reference column's WLB source and
counts it in ``leak_pa_per_bit`` (about 1 pA per bit at tt and 10.5 at ff_hot, hold bench). The rest of
the periphery is ordinary logic leakage at full supply. Three quarters of it at ff_hot sits in kit cells
and large drivers (sram_ctrl, the sense enable and precharge drivers of access_timing, the output drivers
of the sense amplifiers). Gating VDD of these blocks in standby would bring the macro total near the array
figure, but it needs a header switch and a wake sequence for the periphery, which the specification does
not ask for.

Switch gate drivers
-------------------

SLP and SLP_N drive the gates of the 16 upper and 16 lower main switch devices. The upper main PMOS has
its source and n-well on VDDA, so a gate driven from VDD turns it on as soon as VDD lies below VDDA. With
VDD 10 % low at ff_hot the two kit buffers on VDD that drove these gates let VDDC rise to within 27 mV of
VDDA, and standby reached 313.9 pA/bit. The gates are therefore driven from VDDA, the macro's always-on
supply, by one cell of our own (switch_driver), and in standby VDD may lie anywhere from 10 % below to
10 % above VDDA. Reads need VDD no lower than VDDA, since with VDD 10 % below VDDA the sense margin at
sf_cold falls short of 30 mV (doc/datasheet.rst, Pins).

The driver takes SLPR and SLP_NR, the complementary outputs of sram_ctrl on VDD, and applies them to NMOS
gates only:

- a level shifter, two NMOS pulling against a cross-coupled PMOS pair on VDDA, whose outputs drive the
  pull-up of SLP and both devices of SLP_N,
- a stack of two NMOS gated by SLP_NR, which pulls SLP low at wake a stage ahead of the level shifter.

A PMOS on VDDA whose gate sits at a VDD 10 % low is turned on by 0.13 V. At ff_hot it leaks 67 nA/um at
0.13 um and 10 nA/um at 0.4 um, against 4.3 and 0.4 nA/um with its gate at VDDA, so no PMOS of the
driver sees a VDD level. The devices that are off in standby are minimum-length NMOS (a longer NMOS
leaks more on this kit) and 0.4 um PMOS. The large NMOS pull-down of SLP is a stack of two, which leaks
a fifth of a single device as wide and under half of one with the same drive. Once set, the level
shifter holds its state whatever VDD does. It has no state of its own before VDD first comes up, because
SLPR and SLP_NR are then both low. With VDDA up and VDD at 0 V the review run found SLP at 1.06 V and
SLP_N at 16 mV at ff_hot with 4 uA through the SLP_N stage, and SLP at 0.74 V at ss_cold, so VDD must
come up together with VDDA or before it.

A pair of kit buffers moved to VDDA would not do. Their input PMOS sees the VDD level, and the pair draws
34.1 nA from VDDA at ff_hot (133 pA/bit) and 141 nA with VDD 10 % low (551 pA/bit). The driver's figures
below come from ``make switch-driver`` (runs/switch_driver.txt, schematic, nominal devices), with its
inputs from kit buffers on VDD and its load of 16 switches and 15 fF of wire on each output. The kit
buffers' column comes from an earlier run of the same load outside the make targets. Wake is timed from
SLPR crossing half of VDD to SLP at 10 % and SLP_N at 90 % of VDDA.

.. list-table:: Switch gate drivers, kit buffers on VDDA against switch_driver
   :header-rows: 1

   * - Figure
     - Two sg13g2_buf_4
     - switch_driver
   * - VDDA current in standby, tt
     - 0.55 nA
     - 0.052 nA (0.2 pA/bit)
   * - VDDA current in standby, ff_hot
     - 34.1 nA
     - 2.40 nA (9.4 pA/bit)
   * - same, VDD 10 % below VDDA
     - 141 nA
     - 2.40 nA
   * - same, VDD 10 % above VDDA (VDDA at 1.2 V)
     - 24.7 nA
     - 2.28 nA
   * - wake at ss_cold, SLP falls
     - 0.33 ns
     - 0.80 ns
   * - wake at ss_cold, SLP_N rises
     - 0.31 ns
     - 0.86 ns
   * - sleep entry at ss_cold, SLP rises
     - 0.41 ns
     - 3.28 ns

Sleep entry is bounded only by the cycle, so its devices are small. With VDD 10 % below VDDA at ss_cold
the wake edges take 1.23 and 1.02 ns. Timed from the W0 clock edge, with the flip-flop's clock-to-Q, SLP
reaches 10 % at 1.19 ns and SLP_N 90 % at 1.33 ns at ss_cold (1.78 and 1.64 ns with VDD 10 % low, review
run of the driver with its real loads), against the 1 ns that the wake budget gives the switches. The
first read is clocked 30 ns after W0, so the wake row loses no margin that it needs.

The standby bench counts the driver in the array figure, because its current comes from VDDA. At ff_hot
the figure rose from 200.6 to 210.0 pA/bit, the driver's 9.4 pA/bit. At tt the bench reads 4.06 pA/bit
against 3.85 for the column alone in the hold bench, the driver's 0.2 pA/bit.

.. list-table:: Standby bench at ff_hot, nominal devices
   :header-rows: 1

   * - Supplies
     - leak_pa_per_bit
     - VDDC (V)
     - VSSC (V)
     - periphery_pa_per_bit
   * - VDD = VDDA = 1.32 V, kit buffers on VDD
     - 200.6
     - 1.0757
     - 0.2745
     - 5943
   * - VDD = VDDA = 1.32 V
     - 210.0
     - 1.0757
     - 0.2745
     - 5810
   * - VDD 1.188 V, VDDA 1.32 V
     - 204.9
     - 1.0756
     - 0.2731
     - 5208
   * - VDD 1.32 V, VDDA 1.2 V
     - 205.3
     - 0.9675
     - 0.2602
     - 5798

With VDD 10 % low the NI gates on WLB draw less (4.2 against 10.1 pA/bit), which more than offsets the
driver. The rows standby_vdd_low and standby_vdd_high hold the two skewed cases at 300 pA/bit.
