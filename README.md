# rufous-match

rufous-match is a 16-word by 16-bit binary content-addressable memory macro on SKY130, one tile of a network switch's flow-lookup table. It searches once a cycle at 100 MHz and returns a hit flag and the 4-bit address of the lowest matching valid word, two cycles after the key.

Its matchlines use the common match line scheme. Two bit cells share one dynamic pair node, precharged with the matchline and pulled low through the four XOR compare stacks of the pair. An inverter on that node drives one discharge nFET, so each matchline carries eight drains instead of sixteen, and a search charges and dumps half the matchline capacitance of a plain NOR row. The scheme is described in "Low power content addressable memory using common match line scheme for high performance processors" (K. Muralidharan, S. Uma Maheswari, T. Balakumaran, 2024), section 4.

The analog blocks are hand-written SPICE on sky130_fd_pr nfet_01v8 and pfet_01v8, with junction areas and estimated wire loads. The controller is synthesisable SystemVerilog for sky130_fd_sc_hd and runs inside ngspice through d_cosim.

## Block diagram

```
              key wdata waddr we rst_n          hit addr
                 |                                 ^
   clk ---+--> cam_ctrl (SystemVerilog, sky130_fd_sc_hd) <-- match[15:0]
          |      | key_q sen wdata_q wen wsel[15:0]          |
          |      v                                            |
          +--> clk_phase --pre_pair_n pre_ml_n eval lat       |
                 |          wl_en blpre_n                     |
        sl_driver x16 --SL/SLB--+                             |
        wr_driver x16 --BL/BLB--+                             |
        wl_driver x16 --WL------+                             |
                                v                             |
             ml_row x16 = cam_pair x8 + ml_sense ---match-----+
```

| Block | File | Contents |
|---|---|---|
| cam_pair | cells/cam_pair.spice | two 6T cells, four compare stacks (stored-data nFET on top), pair precharge pFET, pair inverter, common discharge nFET |
| ml_sense | cells/ml_sense.spice | matchline precharge pFET, half-latch keeper, high-trip sense inverter, latch transparent while lat is high |
| ml_row | cells/ml_row.spice | eight cam_pair tiles and one ml_sense on one matchline |
| sl_driver | cells/sl_driver.spice | NAND of key and eval, then the searchline inverter, for SL and SLB |
| wr_driver | cells/wr_driver.spice | bitline precharge and equaliser, write pull-down stacks |
| wl_driver | cells/wl_driver.spice | NAND of wsel and wl_en, then the wordline inverter |
| clk_phase | cells/clk_phase.spice | clock buffer, replica searchline, drivers of both precharge lines, eval, lat, lat_n, wl_en and blpre_n |
| cam_core | cells/cam_core.spice | sixteen rows with their drivers and clk_phase, with the core supply split by block |
| cam_ctrl | rtl/cam_ctrl.sv, cells/cam_ctrl.spice | input registers, wordline decode, valid flags, masked match register, lowest-address encoder, and its d_cosim view |
| rufous_match | cells/rufous_match.spice | the macro: cam_ctrl on vddl and cam_core on vdd |

The row search bench shows the edge order and one search at the slow corner: precharge off before the far searchline rises, the missed row's pair node and matchline falling, and the latch closing before eval falls.

![row_search at ss_n40C_1v62](doc/row_search_ss.png)

The plot was made by `python3 benches/plot_row_search.py` from the nominal row_search run at ss_n40C_1v62 (`signoff sim signoff/rufous_match.toml row_search --corner ss_n40C_1v62 --samples 2`), on the schematic. The plot script needs matplotlib, which `make setup` does not install because no test uses it.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| clk | in | clock; high is precharge, low is evaluate or write |
| rst_n | in | active-low reset, clears the valid flags and the pipeline |
| key[15:0] | in | search key, registered at the rising edge |
| wdata[15:0], waddr[3:0], we | in | write data, address and enable; every cycle with we low is a search |
| hit, addr[3:0] | out | hit flag and lowest matching valid address, two cycles after the key |
| vdd | supply | core, 1.62 to 1.98 V |
| vddl | supply | controller and its buffers |
| vss | supply | ground |

## Results

The table below is spec/table.md of the whole sign-off run `make test`, run by `.ci/run` on a clean clone of commit 18a556b on 2026-12-23 (signoff run on signoff/rufous_match.toml). Every figure in it comes from the schematic: no block is drawn yet, so no figure comes from an extracted layout. The first four rows are bound by the specification to the extracted row; they are met on the schematic only, and the drawn row and its analog configuration stand in signoff/pending. The eight rows marked not measured have no bench yet and stand in signoff/pending with their reasons. The run ended SIGNOFF OPEN: the macro is not signed off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Evaluate clock edge to sense-latch output, one mismatched bit (row, extracted) | at most 3.5 | 1.5151 | ns | ss_n40C_1v62 | 1.5151 | 1.5151 | met on the schematic |
| Matched minus one-bit-mismatched matchline at the sense instant, worst sample (row, extracted) | at least 300 | 1618.7 | mV | ss_n40C_1v62 sample 10 | 1618.7 | 1619.2 | met on the schematic |
| Matched pair node droop over a 10 ns evaluate (row, extracted) | at most 100 | 55.317 | mV | sf_085C_1v98 | 54.628 | 55.317 | met on the schematic |
| Matched matchline droop over a 10 ns evaluate (row, extracted) | at most 100 | 36.968 | mV | ff_085C_1v98 | 34.611 | 36.968 | met on the schematic |
| Cell hold static noise margin, worst sample (schematic) | at least 250 | 596.8 | mV | ss_n40C_1v62 temp=85 sample 66 | 596.8 | 688.2 | met |
| 16-word write-then-search pattern with unwritten words: false hits (transistors) | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met on the schematic |
| 16-word write-then-search pattern with unwritten words: misses (transistors) | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met on the schematic |
| Random searches at 100 MHz: wrong hit flag or address (transistors) | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met on the schematic |
| Average macro supply power, random searches at 100 MHz, controller excluded (transistors) | at most 1 | 0.96148 | mW | tt_027C_1v80 | 0.96148 | 0.96148 | met on the schematic |
| Matchline energy per random search against a one-path-per-cell NOR row (schematic) | at most 0.8 | 0.58406 |  | tt_027C_1v80 | 0.58406 | 0.58406 | met on the schematic (stretch) |
| Pair-node energy per random search beside the matchline energy (schematic) | no limit | 123.32 | fJ | tt_027C_1v80 | 123.32 | 123.32 | measured on the schematic (stretch) |
| Real-number model against transistors on search delay, parameters from this corner's block runs | at most 15 |  | % |  |  |  | not measured |
| Self-checking controller bench around the macro model | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| Detailed-route violations of the controller | at most 0 |  |  |  |  |  | not measured |
| Controller setup slack, slow library, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Controller hold slack, slow library, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Controller setup slack, fast library, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Controller hold slack, fast library, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Pair precharge off before the far searchline rises (schematic) | at least 0 | 0.083011 | ns | ff_085C_1v98 | 0.083011 | 0.17831 | met on the schematic |
| Far searchline low before pair precharge on (schematic) | at least 0 | 0.23407 | ns | ff_085C_1v98 | 0.23407 | 0.3963 | met on the schematic |
| Pair precharge on before matchline precharge on (schematic) | at least 0 | 0.51446 | ns | ff_085C_1v98 | 0.51446 | 0.95113 | met on the schematic |
| Sense latch closed before eval falls (schematic) | at least 0 | 0.17012 | ns | ff_085C_1v98 | 0.17012 | 0.3487 | met on the schematic |
| Shortest wordline pulse that writes, half the write phase at most (schematic) | at most 2.5 | 0.341 | ns | fs_085C_1v62 | 0.32039 | 0.341 | met on the schematic |
| Unwritten-word searches whose unmasked latch bit was high (transistors) | at least 4 | 4 |  | tt_027C_1v80 | 4 | 4 | met on the schematic |
| Unwritten-word searches in the write-then-search pattern | no limit | 4 |  | tt_027C_1v80 | 4 | 4 | measured on the schematic (stretch) |

Block energy per search in the same run's macro_random_search at tt_027C_1v80 (24 random searches, core supply split by block): rows 5.08 pJ, searchline drivers 2.23 pJ, clk_phase 2.24 pJ, bitline and write drivers 0.06 pJ, wordline drivers 0.002 pJ; 9.61 pJ in all, 0.961 mW at 100 MHz. doc/energy.rst sets these against the architecture's budget line by line.

## Commands

Two commands do all the set-up and work. The first runs the main job, a whole-macro write and search at the typical corner, and prints each output slot's hit and address beside the expected ones:

    make demo

The second builds everything from source and passes the tests (the unit tests of the project's own measurements, the controller's smoke test, and `signoff run` on each configuration in signoff/):

    make test

CI runs `.ci/run`, which installs what the tests use and then runs `make test`.

The project needs the `signoff` sign-off tool on the PATH, with ngspice 45 built with d_cosim and its Icarus shim, Icarus Verilog, and Python 3 with NumPy and pytest. `signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row not met yet and every part not built yet, with its reason.

## Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | findings of the design review, with their tests and status |
| doc/failures.rst | design failures met on the way, with cause and fix |
| doc/energy.rst | the energy budget against the measured energy per search |
| doc/runtime.rst | wall times of the whole sign-off run and of the longest benches |
