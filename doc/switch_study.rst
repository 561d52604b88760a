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
     - 2.96 kohm on at tt (3.23 kohm at ss_cold), a quarter of the off current of a 0.13 um device
   * - svl_upper XWEAK (NMOS follower)
     - 0.15 / 0.13
     - the weakest NMOS of the kit, because a longer NMOS conducts more (reverse short-channel effect)
   * - svl_lower XMAIN (NMOS)
     - 1.5 / 0.13
     - keeps VSSC near VSS during a read; its off current adds to the weak device at ff_hot
   * - svl_lower XWEAK (PMOS)
     - 0.15 / 4
     - sets the VSSC lift, long for a larger lift at ff_hot (third attempt below)

The cell itself is sized for leakage first: NMOS devices at 0.13 um (their shortest, least leaky length)
and PMOS pull-ups at 0.15 / 0.4 um.

Operating points
----------------

``make study`` (tools/switch_study.py) runs the hold bench on one column with nominal devices for each set
of switch sizes, and prints the settled rails, the column's standby current per bit (VDDA and the NI gates
on WLB, cells, switches and bitlines, with alternating data) and the nominal hold SNM of cell 3 at those
rails. Meters on the switch devices split each rail's current between the main and the weak device. These
are schematic figures, with the column's schematic netlist.

The chosen sizes, at each corner (runs/switch_study_3.csv):

.. list-table::
   :header-rows: 1

   * - Corner
     - VDDC (V)
     - VSSC (V)
     - Cell (V)
     - Current (pA/bit)
     - SNM (mV)
     - Upper rail on main (%)
     - Lower rail on main (%)
   * - tt
     - 0.960
     - 0.302
     - 0.658
     - 3.4
     - 286
     - 20
     - 48
   * - ss_cold
     - 0.771
     - 0.326
     - 0.445
     - 0.2
     - 188
     - 4
     - 3
   * - ff_hot
     - 1.083
     - 0.319
     - 0.764
     - 165.2
     - 305
     - 26
     - 49
   * - sf_cold
     - 0.774
     - 0.269
     - 0.506
     - 0.9
     - 204
     - 10
     - 3
   * - fs_hot
     - 0.872
     - 0.300
     - 0.573
     - 39.2
     - 223
     - 15
     - 89

At ff_hot the main devices carry a quarter of the upper rail's current and half of the lower rail's, so
they matter as much as the weak devices.

Three attempts at the stretch figure
------------------------------------

The stretch asks for 150 pA/bit at ff_hot. The nominal column figure was 191.1 pA/bit before this study
(the macro's standby figure 204 pA/bit with all zeros). Each attempt is one ``make study`` grid at ff_hot.

1. Main devices' off current (runs/switch_study_1.csv). The main PMOS at 2 / 0.8, 2 / 1.5 or 1 / 0.4 um
   saves 1 to 2 pA/bit. A longer main NMOS leaks more (1 / 2 um: 402 to 474 pA/bit, the reverse
   short-channel effect again). A narrower main NMOS (0.8 um) and a longer weak PMOS (0.15 / 1 um) give
   the best row, 172.6 pA/bit.
2. Equal on-resistance (runs/switch_study_2.csv). The main PMOS at the same W/L but longer (4 / 0.8 and
   7.5 / 1.5 um) leaks the same within 0.2 pA/bit, so its off current cannot be cut without raising its
   on-resistance, which already lets VDDC droop during precharge. Long weak NMOS followers (1 and 2 um)
   lift VDDC to 1.19 V and leak 212 to 226 pA/bit. The best row, 167.7 pA/bit, needs the narrower main
   NMOS.
3. Weak PMOS alone, at every corner (runs/switch_study_3.csv). A 0.15 / 4 um weak PMOS lifts VSSC by
   50 mV more at ff_hot and gives 165.2 pA/bit, while the nominal SNM at ss_cold falls from 214 to
   188 mV. The main devices stay as they were, so wake, read access and the active droop do not change.

We took the third attempt: svl_lower's weak PMOS is now 0.15 / 4 um. The macro's standby figure went from
204 to 172.5 pA/bit at ff_hot (standby bench, extracted column). The stretch stays missed with that best
figure. The narrower main NMOS would save another 3 %, at the price of a larger VSSC lift during writes,
and no size of the single follower per switch reaches 150 pA/bit.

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
