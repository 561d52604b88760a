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
rails. One column is drawn (layout/column.py, the kit's PCells placed by a short script) and every bench
that holds it simulates its extraction. The design notes are in doc/: the switch study
(doc/switch_study.rst), the design review (doc/design_review.rst), the periphery's standby current
(doc/periphery_standby.rst) and the failures met on the way (doc/failures.rst).

![The drawn column, turned on its side: array on the right, periphery and switches on the left](doc/column_layout.png)

## Results

Each figure names its run and whether it comes from the extracted column or the schematic. "Extracted"
means the drawn column is simulated from its Magic extraction while the decoder, wordline drivers,
access timing and control logic stay schematic (with estimated wire loads) or kit cells. No figure comes
from the model, which is not built yet. Rows that are not met, and every part not built yet, are listed
in signoff/pending.

| Row | Limit | Worst figure | Corner | Source and run |
|---|---|---|---|---|
| pattern_typical: checkerboard and inverse in march order, sleep, wake, 512 scored bits at 50 MHz | 0 bits | 0 (512 of 512 bits proven) | tt | extracted, pattern bench, CI `signoff run` |
| pattern: the same at every corner | 0 bits | 0 at every corner (CI of 44c6c48, 24 ms sleep) | all | extracted, pattern bench, CI |
| wake: clock edge that ends sleep to the first correct read output | 40 ns | 33.7 ns (tt 32.3, ff_hot 31.8 ns; CI of 44c6c48) | ss_cold | extracted, pattern bench, CI |
| read_access: clock edge to valid Q, whole macro | 5 ns | 3.67 ns | ss_cold | extracted, read bench at five corners on the final netlists (tt 2.28, ff_hot 1.69 ns) |
| write_release_order: WWL falls before precharge starts | above 0 ns | 0.47 ns | ff_hot | extracted, read bench, final netlists |
| wlb_before_wordline (own row): WLB falls before WL and WWL rise | above 0 ns | 0.21 ns | ff_hot | extracted, read bench, final netlists |
| wlb_after_precharge (own row): WLB rises after precharge starts | above 0 ns | 0.34 ns | ff_hot | extracted, read bench, final netlists |
| sense_margin_one: split less untrimmed offset, mean less 3 sigma of 30 samples | 30 mV | 19.2 mV with the 9 fF replica (missed); 93.6 mV over 14 samples on the final netlists | ff_hot | extracted, sense bench, CI of 26b1964 and `signoff sim` |
| sense_margin_zero | 30 mV | 51.0 mV (9 fF replica) | sf_cold | extracted, sense bench, CI |
| hold_snm: at the settled standby rails, mean less 3 sigma of 100 samples | 45 mV | 177.9 mV | ss_cold | extracted, hold bench, CI |
| write_margin_zero and _one (own rows): mean less 3 sigma of 100 samples | 0 mV | 304.8 / 375.1 mV | sf_cold | schematic cell, write-margin bench, runs/write_margin.txt |
| active_power: alternating writes and reads at 50 MHz | 200 uW | 199.8 uW (VDD 142.2, VDDA 57.5) | tt | extracted, power bench, `signoff sim`, final netlists |
| standby_leakage: array, switches, bitlines and NI gates | 300 pA/bit | 200.6 pA/bit (VDDA 190.5, NI gates 10.1) | ff_hot | extracted, standby bench, CI |
| standby_leakage_stretch | 150 pA/bit | not met, same figure | ff_hot | extracted, standby bench |
| standby_leakage_mismatch_mean (own row): one column, mean of 100 draws | 300 pA/bit | 200.5 pA/bit (sigma 16.5) | ff_hot | extracted, hold bench, CI |
| standby_start: settled transient against the operating point | 20 mV | 6.4 mV | ss_cold | extracted, standby bench, CI |
| model_agreement | 20 % | not built | | |
| sequencer rows (bench, reset, routing, slack) | | not built | | |

Most figures come from a CI run of `make test` on a clean clone of commit 26b1964, which differs from
this one in four places, each rerun on its own as named: the pattern sleep (10 ms there, 24 ms here), the
replica bitline load of access_timing (9 fF there, 26 fF here), the read-done delay after SAE (four slow
stages there, two here) and the offset search span (100 mV there, 150 mV here). That run was stopped once
the results below were in.

- Pattern: at ss_cold the 10 ms sleep left the drawn column's rails 40.6 mV from their operating point
  and still drifting 15.6 mV over the last tenth, so the bench failed the wake pass by its own rule,
  although every bit read right. The drawn rails carry four times the estimated capacitance. With the
  24 ms sleep a CI run on a clean clone of 44c6c48 gave 0 errors with all 512 bits proven at every
  corner, a settled sleep (0.17 mV drift and 0.07 mV from the reference at ss_cold) and a wake of
  33.7 ns at ss_cold.
- Sense: with SAE timed from a 9 fF replica bitline, sense_margin_one at ff_hot was 19.2 mV (mean 104.8,
  sigma 28.5 mV over 30 samples), and one sample in 30 at four corners had an offset beyond the 100 mV
  search span. The offset on the drawn column has a sigma of 16 to 30 mV and a systematic +20 to +48 mV
  (sense_amp_wiring in signoff/pending). With the replica bitline at 26 fF and the read closed two
  stages after SAE, 14 samples at ff_hot give 93.6 mV one and 116.8 mV zero (sense bench, `signoff sim`,
  final netlists). The CI of 44c6c48 gave 87.9 / 127.3 mV at tt and 93.2 / 111.5 mV at ff_hot over 30
  samples, and one ss_cold sample stopped because the output latch still lagged the StrongARM at the end
  of a search run. The search now decides from the StrongARM itself, and 28 samples at ss_cold then give
  80.1 / 85.0 mV (`signoff sim`).
- Active power: the later SAE alone raised it to 201.2 uW at tt. Closing the read two stages after SAE
  instead of four brings it to 199.8 uW (power bench, `signoff sim`, final netlists), which meets the
  row with little to spare.
- Read access, the order rows and the write margin come from the runs named in the table, on the final
  netlists.

The drawn column (signoff/column.toml) passes the kit's KLayout DRC with no error and LVS in Magic and
netgen (158 devices), and its own read bench at all five corners: bitline split 0.25 ns after WL of
74.8 mV at ss_cold against at least 40 mV, sense enable to Q 1012 ps against at most 1500 ps, no wrong
read. Both planted faults are caught, the layout one by DRC (LU.b) and the circuit one, a sense
amplifier input pair at a fifth of its width, by a wrong read at ss_cold. layout/rules.py finds no LU.b
or wide-metal spacing violation (worst distance to a substrate tie 11.5 um).

Area is reported, not bound. The drawn column is 11.36 by 98.05 um (1114 um2, `column.area_um2`). Sixteen
such columns with the decoder, wordline drivers, access timing and control logic beside them would take
about 0.02 mm2, an estimate that assumes the columns abut at the drawn width.

The standby bench also prints the periphery current on VDD, which is reported and not bound:
5958 pA/bit at ff_hot and 98.6 pA/bit at tt (standby bench, extracted column). doc/periphery_standby.rst splits it by block.

Corner crossings (ss_hot, ff_cold, sf_hot, fs_cold) were run once outside CI with each block's shortest
bench: hold, sense, write margin and the column read hold their rows at every crossing
(runs/crossings.txt). The clock held high for 1 us after a read at ff_hot leaves the wordlines closed
and WLB high, and the next reads are right (runs/dr8.txt).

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
| `make dr8` | the clock held high for 1 us after a read at ff_hot |
| `make crossings` | each block's shortest bench at ss_hot, ff_cold, sf_hot and fs_cold, into runs/crossings.txt |

CI runs `.ci/run`, which installs what the checks need and calls `make test`.

## Tools

- `signoff`, the sign-off command of this machine. It runs the benches at every corner and judges each
  figure against the locked limits. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means
  that everything that failed is on the pending list.
- ngspice 45 with the kit's OSDI models, Yosys with read_slang built in, Python 3 with numpy, pytest and
  the klayout module.
- KLayout with the kit's PCell library, Magic and netgen, which signoff runs for DRC, LVS and extraction.
- The IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk).
