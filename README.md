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
rails. The design notes are in doc/: the switch study (doc/switch_study.rst), the design review
(doc/design_review.rst) and the failures met on the way (doc/failures.rst).

## Results

Every figure below comes from the schematic (transistor netlists with estimated wire loads). Nothing is
drawn or extracted yet, and no figure comes from the model, which is not built yet. The run that made each
figure is named beside it. The CI run of `make test` on a clean clone of this commit's parent gave the same
figure for every row (spec/table.md of that run), and ended SIGNOFF OPEN. Rows that are not met, and every part not built yet, are listed in
signoff/pending.

| Row | Limit | Worst figure | Corner | Run |
|---|---|---|---|---|
| pattern_typical: checkerboard, unique words, sleep, wake and inverse, 1024 bits at 50 MHz | 0 bits | 0 | tt | pattern bench, CI `signoff run` on a clean clone, schematic |
| pattern: the same at every corner | 0 bits | 0 at each of the five corners | all | pattern bench, CI `signoff run` on a clean clone, schematic |
| wake: clock edge that ends sleep to first correct read output | 40 ns | 30 ns (see the note below) | ss_cold | pattern bench, schematic |
| read_access: clock edge to valid Q, whole macro | 5 ns | 3.19 ns | ss_cold | read bench, `signoff sim` at all five corners, schematic (tt 1.73 ns, ff_hot 1.30 ns) |
| write_release_order: WWL falls before precharge starts | above 0 ns | 0.50 ns | ff_hot | read bench, `signoff sim` at all five corners, schematic |
| sense_margin_one: split less untrimmed offset, mean less 3 sigma of 30 samples | 30 mV | 183.9 mV | sf_cold | sense bench, `signoff sim`, schematic |
| sense_margin_zero | 30 mV | 184.6 mV | sf_cold | sense bench, schematic |
| hold_snm: at the settled standby rails, mean less 3 sigma of 100 samples | 45 mV | 172.2 mV | ss_cold | hold bench, `signoff sim`, schematic |
| active_power: alternating writes and reads at 50 MHz | 200 uW | 140.4 uW (VDD 113.6, VDDA 26.7) | tt | power bench, schematic |
| standby_leakage: array, switches and bitlines | 300 pA/bit | 193.2 pA/bit | ff_hot | standby bench, schematic |
| standby_leakage_stretch | 150 pA/bit | not met, same figure | ff_hot | standby bench, schematic |
| standby_start: settled transient against the operating point | 20 mV | 0.002 mV | ff_hot | standby bench, schematic |
| model_agreement | 20 % | not built | | |
| sequencer rows (bench, reset, routing, slack) | | not built | | |

The standby bench also prints the periphery leakage on VDD, which is reported and not bound. It is
100 pA/bit at tt against 3.2 pA/bit for the array, and 5925 pA/bit at ff_hot against 193 pA/bit (standby
bench, schematic, column 0 holding its power-up data). The settled standby rails of one column, from the
hold bench with nominal devices, are in doc/switch_study.rst.

Note on the wake figure. Every 15 ms pattern run printed exactly 30 ns at all five corners, which is the
clock edge itself, while a run of the same deck with a 10 us sleep printed 31.9 ns at tt, as expected from
a 1.7 ns access. The read data after wake are correct in every run. We suspect the crossing time is
quantised after the long sleep, and the figure stays listed in signoff/pending until it is measured
another way.

## Commands

| Command | What it does |
|---|---|
| `make` | synthesises the control logic to kit cells and writes its SPICE netlist, regenerates the typed-out netlists and decks and checks that they match the committed ones |
| `make sim` | runs the pattern bench at the typical corner |
| `make test` | runs the pytest suite, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make study` | reruns the switch study into runs/switch_study.csv |

CI runs `.ci/run`, which installs what the checks need and calls `make test`.

## Tools

- `signoff`, the sign-off command of this machine. It runs the benches at every corner and judges each
  figure against the locked limits. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means
  that everything that failed is on the pending list.
- ngspice 45 with the kit's OSDI models, Yosys with read_slang built in, Python 3 with numpy and pytest.
- The IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk).
