# pirstandbyram

pirstandbyram is a 16-word by 16-bit synchronous SRAM bank on IHP SG13G2, built from sg13_lv devices at
1.2 V. It holds the defect-pixel and column-offset table of a duty-cycled vision sensor that sleeps
between frames. In standby two self-controllable voltage level (SVL) switches on every column lower the
cell supply (VDDC) and lift the cell ground (VSSC), so the array keeps its data at a few hundred
picoamperes per bit on fast, hot silicon and wakes for a read within 40 ns.

```
             CLK RST_N CE WE A[3:0] D[15:0] SLEEP
                |
   +------------v------------------------------------------+
   | sram_ctrl (SystemVerilog, sg13g2_stdcell)              |
   |   input registers, sleep_seq                           |-----> READY
   +---+--------+-----------+------------------------------+
       | A_Q    | GO WE_Q   | SLP SLP_N   D_Q[15:0]
   +---v-----+ +v-----------v--+
   |row_     | |access_timing  |  PRE_N WLE WWLE WEN RREF SAE ROWEN
   |decoder  | |(replica row,  |-------------------------------+
   |         | | replica BL)   |                               |
   +---+-----+ +------+--------+                               |
       | SEL[15:0]    | WLE WWLE                               |
   +---v--------------v---+   WL WWL WLB[15:0]   +-------------v--------------+
   | 16 x wl_driver       |--------------------->| 16 x column                |
   +----------------------+                      |  svl_upper   (VDDA->VDDC)  |
                                                 |  16 x bitcell (7T)         |--> Q[15:0]
                                                 |  precharge_write           |
                                                 |  sense_amp + output latch  |
                                                 |  svl_lower   (VSSC->VSS)   |
                                                 +----------------------------+
```

One word is one row, so there is no column multiplexer. Each column carries its own switches and virtual
rails. The gates of all the switches are driven from VDDA, the macro's always-on supply, by one cell
(cells/switch_driver.spice), so VDD may lie 10 % below or above VDDA in standby. One column is drawn
(layout/column.py, the kit's PCells placed by a short script) and every bench that holds it simulates its
extraction. The design notes are in doc/: the switch study
(doc/switch_study.rst), the design review (doc/design_review.rst), the periphery's standby current
(doc/periphery_standby.rst) and the failures met on the way (doc/failures.rst).

![The drawn column, turned on its side: array on the right, periphery and switches on the left](doc/column_layout.png)

## Results

doc/datasheet.rst holds every figure per corner, the model's results and what changed from the published
switch. Each figure there and here names its run and its source: *extracted* means the drawn column is
simulated from its Magic extraction while the decoder, wordline drivers, access timing and control logic
stay schematic (with estimated wire loads) or kit cells; *model* means the Python model in model/. Rows
that are not met, and findings still open, are listed in signoff/pending.

The figures below come from the CI run of commit f015630 (a clean clone on eight cores), which ended
SIGNOFF PASS. The deep-standby mode and the column at the cell pitch stand in signoff/pending.

| Row | Limit | Worst figure | Corner | Source |
|---|---|---|---|---|
| pattern_typical, pattern: checkerboard and inverse in march order, sleep, wake, a read after an opposite write, 528 scored bits at 50 MHz | 0 bits | 0 at every corner, 528 of 528 bits proven | all | extracted, pattern bench |
| wake: clock edge that ends sleep to the first correct read output | 40 ns | 33.6 ns (tt 32.3, ff_hot 31.7 ns) | ss_cold | extracted, pattern bench |
| read_access: clock edge to valid Q over every read and output, whole macro | 5 ns | 3.57 ns (tt 2.29, ff_hot 1.69 ns) | ss_cold | extracted, pattern bench |
| write_release_order, wlb_before_wordline, wlb_after_precharge (own rows) | above 0 ns | 0.42, 0.22 and 0.33 ns | ff_hot | extracted, pattern bench |
| clock_delay_after_go (own row): GO changing to the delayed clock rising | above 0 ns | 0.138 ns | ff_hot | extracted, pattern bench |
| idle_wordline (own row): WL and WWL of every row through the idle cycles after a write and a read | 50 mV | 12.3 uV | ff_hot | extracted, pattern bench |
| d_hold_time (own row): D held after CLK rises, every bit captured | 0.5 ns | 0.355 ns | ss_cold | kit cells, d_hold bench |
| sense_margin_one: split less untrimmed offset, mean less 3 sigma of 30 samples, read through the top level after a full access cycle | 30 mV | 51.6 mV | ss_cold | extracted, sense bench |
| sense_margin_zero | 30 mV | 41.3 mV | sf_cold | extracted, sense bench |
| hold_snm: at the settled standby rails, mean less 3 sigma of 100 samples | 45 mV | 176.0 mV | ss_cold | extracted, hold bench |
| write_margin_zero and _one (own rows): mean less 3 sigma of 100 samples | 0 mV | 304.8 / 375.1 mV | sf_cold | schematic cell, write-margin bench |
| active_power: 8 writes and 8 reads of the pattern's alternating element at 50 MHz, every cell and output flipping | 200 uW | 189.2 uW (VDD 140.2, VDDA 48.9) | tt | extracted, pattern bench |
| standby_leakage: array, switches and their gate driver, bitlines and NI gates | 300 pA/bit | 210.0 pA/bit (VDDA 199.9, NI gates 10.1) | ff_hot | extracted, standby bench |
| standby_vdd_low, standby_vdd_high (own rows): VDD 10 % below or above VDDA | 300 pA/bit | 204.9 and 205.3 pA/bit | ff_hot | extracted, standby bench |
| standby_leakage_stretch | 150 pA/bit | not met, 210.0 pA/bit | ff_hot | extracted, standby bench |
| standby_leakage_mismatch_mean (own row): one column holding all zeros, mean of 100 draws | 300 pA/bit | 215.6 pA/bit | ff_hot | extracted, hold bench |
| standby_start: settled transient against the operating point | 20 mV | 6.3 mV | ss_cold | extracted, standby bench |
| model_agreement: model against the column's operating point | 20 % | 3.9 % (within 1.6 % at the other corners) | ss_cold | model and extracted column, model bench |
| sequencer_bench, sequencer_reset | 0 | 0 failures, 0 unknown outputs | tt | Icarus, RTL and gate netlist |
| sequencer_routing, setup and hold slack (slow and fast, 5 % derate) | 0, above 0 ns | 0 violations, 4.98 ns, 0.106 ns | tt | OpenROAD flow of sram_ctrl |

The pattern also prints the droop of VDDC and the lift of VSSC in its access cycles, 16 to 22 % and 7 to
10 % of the supply over the corners (pending active_droop). The timing figures come from CI's simulator
setting, which reads access 2.7 % (tt) and 3.3 % (ss_cold) late against reltol 1e-4 (runs/accuracy.csv).

The model also gives, at each corner's own temperature, a wake energy of 5.7 to 9.1 pJ and a break-even
sleep of 8.6 us at ff_hot, 0.37 ms at tt and 4.3 ms at ss_cold (runs/model_sweep.csv, `make model-sweep`).
That sweep was made before the model's wake deck took the switch driver, which lowered the wake energy at
tt from 6.08 to 5.99 pJ in the model bench, and has not been rerun.
The hold and sense failure probabilities are in the datasheet.

The drawn column (signoff/column.toml) passes the kit's KLayout DRC with no error and LVS in Magic and
netgen (158 devices), and its own read bench at all five corners. layout/rules.py finds no LU.b or
wide-metal spacing violation (worst distance to a substrate tie 11.5 um). Area is reported, not bound:
the drawn column is 11.36 by 98.25 um (1116 um2), and the macro would take about 0.02 mm2, an estimate
that assumes the columns abut at the drawn width. The top level's wire loads are estimated for columns
at a 4 um pitch. With the columns abutting at their drawn width these wires are about three times
longer, and active power at tt then exceeds 200 uW.

The planted faults are caught: a missing substrate tie by DRC, a sense input pair at a fifth of its width
by a wrong read (signoff/column.toml), READY raised without the wake count by the sequencer bench, and the
lower main switch drawn ten times wide by the standby row.

Corner crossings (ss_hot, ff_cold, sf_hot, fs_cold) were run once outside CI with each block's shortest
bench (runs/crossings.txt), and the clock held high for 1 us after a read at ff_hot (runs/dr8.txt). Both
were run before the switch drivers moved to VDDA, the clock delay of access_timing grew, the clock gates
went in and the row began to close with its window, and have not been run again since.

## Commands

| Command | What it does |
|---|---|
| `make` | synthesises the control logic to kit cells and writes its SPICE netlist, regenerates the typed-out netlists, decks and vector tables and checks that they match the committed ones |
| `make layout` | draws the column into build/layout/column.gds |
| `make rules` | measures LU.b and the wide-metal spacing rules on the drawn column with layout/rules.py |
| `make sim` | runs the pattern bench at the typical corner |
| `make test` | runs the pytest suite, the rule script, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make study` | reruns the three switch-study grids into runs/switch_study_*.csv |
| `make write-margin` | the write margin over 100 samples at sf_cold, into runs/write_margin.txt |
| `make periphery-standby` | VDD current of the sleeping macro block by block, into runs/periphery_standby.csv |
| `make power-blocks` | active power at tt block by block, each block's VDD behind 1 ohm, into runs/power_blocks.csv |
| `make accuracy` | the pattern's first cycles at CI's reltol and at 1e-4, tt and ss_cold, into runs/accuracy.csv |
| `make switch-driver` | the switch gate driver alone at every corner and VDD/VDDA ratio, into runs/switch_driver.txt |
| `make dr8` | the clock held high for 1 us after a read at ff_hot |
| `make crossings` | each block's shortest bench at ss_hot, ff_cold, sf_hot and fs_cold, into runs/crossings.txt |
| `make hold-sweep` | hold SNM over 30 samples at forced cell voltages at tt, ss_cold and fs_hot, into runs/hold_sweep.csv |
| `make model-sweep` | the model bench at every corner and -20, 27 and 85 C, into runs/model_sweep.csv |
| `make datasheet RUN="..."` | the datasheet's tables from the last `signoff run` and the two sweeps, and its plots |

CI runs `.ci/run`, which installs what the checks need and calls `make test`.

## Tools

- `signoff`, the sign-off command of this machine. It runs the benches at every corner and judges each
  figure against the locked limits. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means
  that everything that failed is on the pending list.
- ngspice 45 with the kit's OSDI models, Yosys with read_slang built in (synthesis and `write_spice`),
  Icarus Verilog for the sequencer's bench, and OpenROAD with the flow in `$FLOW_HOME` for sram_ctrl.
- Python 3 with numpy, pytest and the klayout module; matplotlib for `make datasheet` only.
- KLayout with the kit's PCell library, Magic and netgen, which signoff runs for DRC, LVS and extraction.
- The IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk).
