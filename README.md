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
figure is named beside it. Rows that are not met, and every part not built yet, are listed in
signoff/pending.

RESULTS_TABLE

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
