Standby switch study
====================

Each column has its own upper switch (svl_upper, VDDA to VDDC) and lower switch (svl_lower, VSSC to VSS).
In standby the main devices are off and the rails settle where one weak-on device per switch carries
exactly the column's leakage. The upper weak device is an NMOS source follower from VDDA with its body on
VSS, the lower one a PMOS to VSS with its n-well on VDDA. Both sit in reverse body bias, so their
threshold is above that of the cells' off devices.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Reason
   * - svl_upper XMAIN (PMOS)
     - 2 / 0.4
     - under 2 kohm on, and a quarter of the off current of a 0.13 um device
   * - svl_upper XWEAK (NMOS follower)
     - 0.15 / 0.13
     - the weakest NMOS of the kit, because a longer NMOS conducts more (reverse short-channel effect)
   * - svl_lower XMAIN (NMOS)
     - 1.5 / 0.13
     - keeps VSSC near VSS during a read; its off current adds to the weak device at ff_hot
   * - svl_lower XWEAK (PMOS)
     - 0.3 / 0.4
     - sets the VSSC lift

The cell itself is sized for leakage first: NMOS devices at 0.13 um (their shortest, least leaky length)
and PMOS pull-ups at 0.15 / 0.4 um.

Operating points
----------------

The table comes from ``make study`` (tools/switch_study.py, output runs/switch_study.csv). It runs the hold
bench on one column at each corner with nominal devices, so it gives the settled rails, the VDDA current
per bit of the column (cells, switches and bitlines) and the nominal hold SNM of cell 3 at those rails.
These are schematic figures. The chosen sizes are the first row of each corner.

.. list-table::
   :header-rows: 1

   * - corner
     - weak N
     - weak P
     - main P
     - main N
     - VDDC (V)
     - VSSC (V)
     - cell (V)
     - leakage (pA/bit)
     - SNM (mV)
   * - ff_hot
     - 0.15/0.13
     - 0.3/0.4
     - 2/0.4
     - 1.5/0.13
     - 1.0767
     - 0.2697
     - 0.8070
     - 180.0
     - 317.7
   * - ff_hot
     - 0.15/0.13
     - 0.3/0.4
     - 2/0.4
     - 1/0.13
     - 1.0771
     - 0.2757
     - 0.8013
     - 176.8
     - 316.2
   * - ff_hot
     - 0.15/0.13
     - 0.15/1
     - 2/0.4
     - 1.5/0.13
     - 1.0793
     - 0.2906
     - 0.7888
     - 169.6
     - 312.8
   * - ff_hot
     - 0.15/0.13
     - 0.15/1
     - 2/0.4
     - 1/0.13
     - 1.0801
     - 0.2975
     - 0.7826
     - 166.4
     - 311.0
   * - ss_cold
     - 0.15/0.13
     - 0.3/0.4
     - 2/0.4
     - 1.5/0.13
     - 0.7697
     - 0.2738
     - 0.4959
     - 0.1
     - 213.5
   * - ss_cold
     - 0.15/0.13
     - 0.3/0.4
     - 2/0.4
     - 1/0.13
     - 0.7697
     - 0.2740
     - 0.4958
     - 0.1
     - 213.4
   * - ss_cold
     - 0.15/0.13
     - 0.15/1
     - 2/0.4
     - 1.5/0.13
     - 0.7704
     - 0.3054
     - 0.4650
     - 0.1
     - 198.0
   * - ss_cold
     - 0.15/0.13
     - 0.15/1
     - 2/0.4
     - 1/0.13
     - 0.7704
     - 0.3056
     - 0.4647
     - 0.1
     - 197.9
   * - sf_cold
     - 0.15/0.13
     - 0.3/0.4
     - 2/0.4
     - 1.5/0.13
     - 0.7731
     - 0.2292
     - 0.5439
     - 0.8
     - 224.5
   * - sf_cold
     - 0.15/0.13
     - 0.3/0.4
     - 2/0.4
     - 1/0.13
     - 0.7731
     - 0.2294
     - 0.5437
     - 0.8
     - 224.4
   * - sf_cold
     - 0.15/0.13
     - 0.15/1
     - 2/0.4
     - 1.5/0.13
     - 0.7737
     - 0.2477
     - 0.5260
     - 0.8
     - 214.7
   * - sf_cold
     - 0.15/0.13
     - 0.15/1
     - 2/0.4
     - 1/0.13
     - 0.7737
     - 0.2479
     - 0.5258
     - 0.8
     - 214.5
   * - fs_hot
     - 0.15/0.13
     - 0.3/0.4
     - 2/0.4
     - 1.5/0.13
     - 0.8647
     - 0.2559
     - 0.6087
     - 46.0
     - 237.3
   * - fs_hot
     - 0.15/0.13
     - 0.3/0.4
     - 2/0.4
     - 1/0.13
     - 0.8674
     - 0.2712
     - 0.5962
     - 43.2
     - 232.4
   * - fs_hot
     - 0.15/0.13
     - 0.15/1
     - 2/0.4
     - 1.5/0.13
     - 0.8694
     - 0.2835
     - 0.5859
     - 41.0
     - 228.2
   * - fs_hot
     - 0.15/0.13
     - 0.15/1
     - 2/0.4
     - 1/0.13
     - 0.8731
     - 0.3062
     - 0.5669
     - 37.4
     - 220.5
   * - tt
     - 0.15/0.13
     - 0.3/0.4
     - 2/0.4
     - 1.5/0.13
     - 0.9557
     - 0.2516
     - 0.7041
     - 3.0
     - 307.0
   * - tt
     - 0.15/0.13
     - 0.3/0.4
     - 2/0.4
     - 1/0.13
     - 0.9561
     - 0.2559
     - 0.7002
     - 3.0
     - 305.3
   * - tt
     - 0.15/0.13
     - 0.15/1
     - 2/0.4
     - 1.5/0.13
     - 0.9574
     - 0.2792
     - 0.6783
     - 2.8
     - 295.3
   * - tt
     - 0.15/0.13
     - 0.15/1
     - 2/0.4
     - 1/0.13
     - 0.9586
     - 0.2846
     - 0.6740
     - 2.8
     - 293.3

What we read from it:

- Leakage at ff_hot is set by the upper follower, whose drop stays near 0.24 V whatever the main devices
  are. A longer weak PMOS or a smaller main NMOS saves under 10 % and costs 15 to 30 mV of SNM at ss_cold.
- The cold corners settle at 0.46 to 0.54 V across the cell, with a nominal SNM near 200 mV, so the hold
  margin under mismatch is not the binding side of the trade at these sizes.
- Meeting the 150 pA stretch figure needs a larger drop on the upper switch at ff_hot. Two stacked
  followers per switch would give it, which the published switch does, but that doubles the cold drop.
  We keep one device per switch, as planned, and leave the stretch row open.

Changes from the published switch
---------------------------------

The switch follows the self-controllable voltage level circuit of the reference thesis (Low Power Memory
Cell Design, chapter 4). We changed three things:

- One weak-on device per switch instead of two stacked ones, because two thresholds per switch leave too
  little of 1.08 V across the cell at -20 C.
- The weak devices are sized against subthreshold leakage at ff_hot (1.32 V, 85 C) and hold at the slow
  and skewed corners, not against gate leakage at one typical corner, because gate leakage is small on
  this process.
- Precharge comes from VDDC and stays on in standby, and the write drivers and the read reference are
  footed on VSSC, so no bitline path bypasses the switches.
