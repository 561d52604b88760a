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
     - 0.3 / 0.4
     - sets the VSSC lift; the weaker 0.15 / 4 um of the third attempt below settles too slowly at ss_cold

The cell itself is sized for leakage first: NMOS devices at 0.13 um (their shortest, least leaky length)
and PMOS pull-ups at 0.15 / 0.4 um.

Operating points
----------------

``make study`` (tools/switch_study.py) runs the hold bench on one column with nominal devices for each set
of switch sizes, and prints the settled rails, the column's standby current per bit (VDDA and the NI gates
on WLB, cells, switches and bitlines, with alternating data) and the nominal hold SNM of cell 3 at those
rails. Meters on the switch devices split each rail's current between the main and the weak device. These
are schematic figures, with the column's schematic netlist.

The chosen sizes, at each corner (runs/switch_study_3.csv, weak PMOS 0.3 / 0.4 um):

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
     - 0.956
     - 0.252
     - 0.704
     - 4.1
     - 307
     - 18
     - 33
   * - ss_cold
     - 0.770
     - 0.274
     - 0.496
     - 0.2
     - 214
     - 4
     - 2
   * - ff_hot
     - 1.077
     - 0.270
     - 0.807
     - 191.1
     - 318
     - 22
     - 38
   * - sf_cold
     - 0.773
     - 0.229
     - 0.544
     - 1.0
     - 225
     - 9
     - 2
   * - fs_hot
     - 0.865
     - 0.256
     - 0.609
     - 47.2
     - 237
     - 12
     - 68

At ff_hot the main devices carry a fifth of the upper rail's current and two fifths of the lower rail's,
so they matter as much as the weak devices.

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

The third attempt failed on settling. With the 0.15 / 4 um weak PMOS the macro's standby figure fell
from 204 to 172.5 pA/bit at ff_hot (standby bench, extracted column), but the lower rail then settles
through a device twenty times weaker. In the pattern bench at ss_cold the cell voltage still fell by
19.3 mV over the last tenth of the 10 ms sleep and ended 83 mV above its operating point (pattern bench,
ss_cold, extracted column), so the wake pass failed. The sleep would have to last several times longer,
which the bench cannot afford. We went back to 0.3 / 0.4 um, and the stretch stays missed with the
figure of the standby row (README). The narrower main NMOS would save about 3 %, at the price of a larger
VSSC lift during writes, and no size of the single follower per switch that settles within the sleep
reaches 150 pA/bit.

A wider main PMOS trades the other way. At 4 / 0.4 um it carries almost half of the upper rail's
standby current and costs 1.8 % at ff_hot (168.1 against 165.2 pA/bit with the third attempt's weak
PMOS, schematic column), while it would roughly halve the VDDC droop during precharge (265 mV at tt,
read bench, extracted column). It was not drawn, because no row misses with the present droop.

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
