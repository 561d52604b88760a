Periphery current in standby
============================

In standby the array, its switches and its bitlines draw from VDDA, and that is the bound figure. The
periphery on VDD stays powered, keeps the wordlines low and holds the control state, so its leakage is
reported beside the array figure and not bound.

We traced the VDD current of the sleeping macro block by block with ``make periphery-standby``
(tools/periphery_standby.py, output runs/periphery_standby.csv). It runs the standby bench on a copy of
the macro in which each block's VDD pin sits behind its own meter, and averages each meter over the last
tenth of the 15 ms sleep, as the standby bench does for its figures. These are schematic figures with
nominal devices, columns holding all zeros.

.. list-table:: VDD current in standby, pA per bit of the 256-bit array
   :header-rows: 1

   * - Block
     - tt
     - ff_hot
   * - sram_ctrl and the two switch gate buffers
     - 41.3
     - 2386
   * - access_timing
     - 15.5
     - 878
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
     - 100.1
     - 5939

The blocks add up to the supply current to the last printed digit at both corners.

The wordline drivers' share includes the gate current of the NI devices, which they feed on WLB. That
current belongs to the array, so the standby bench takes it from the reference column's WLB source and
counts it in ``leak_pa_per_bit`` (about 1 pA per bit at tt and 10.5 at ff_hot, hold bench). The rest of
the periphery is ordinary logic leakage at full supply. Three quarters of it at ff_hot sits in kit cells
and large drivers (sram_ctrl, the sense enable and precharge drivers of access_timing, the output drivers
of the sense amplifiers). Gating VDD of these blocks in standby would bring the macro total near the array
figure, but it needs a header switch and a wake sequence for the periphery, which the specification does
not ask for.
