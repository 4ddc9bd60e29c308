# rufous-match

rufous-match is a 16-word by 16-bit binary content-addressable memory macro on SKY130, one tile of a network switch's flow-lookup table. It searches once a cycle at 100 MHz and returns a hit flag, the 4-bit address of the lowest matching valid word and the vector of every matching valid word, two cycles after the key. A global search mask makes chosen key bits compare equal in every word, and a cycle with search enable low is idle and draws little more than the clock.

Its matchlines use the common match line scheme. Two bit cells share one dynamic pair node, precharged with the matchline and pulled low through the four XOR compare stacks of the pair. An inverter on that node drives one discharge nFET, so each matchline carries eight drains instead of sixteen, and a search charges and dumps half the matchline capacitance of a plain NOR row. The scheme is described in "Low power content addressable memory using common match line scheme for high performance processors" (K. Muralidharan, S. Uma Maheswari, T. Balakumaran, 2024), section 4.

The analog blocks are hand-written SPICE on sky130_fd_pr nfet_01v8 and pfet_01v8, with junction areas. The matchline row ml_row is drawn by one Magic script (layout/ml_row.tcl) from the kit's device generators, and every bench that uses the row simulates its extracted netlist. The other blocks carry estimated wire loads. The controller is synthesisable SystemVerilog for sky130_fd_sc_hd and runs inside ngspice through d_cosim.

## Block diagram

```
   key mask se wdata waddr we rst_n     hit addr match_out
                 |                                 ^
   clk ---+--> cam_ctrl (SystemVerilog, sky130_fd_sc_hd) <-- match[15:0]
          |      | k1 k0 sen wdata_q wen wsel[15:0]          |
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
| ml_row | cells/ml_row.spice, layout/ml_row.tcl | eight cam_pair tiles and one ml_sense on one matchline, drawn and extracted |
| sl_driver | cells/sl_driver.spice | NAND of k1 and eval, then the searchline inverter, for SL, and the same from k0 for SLB |
| wr_driver | cells/wr_driver.spice | bitline precharge and equaliser, write pull-down stacks |
| wl_driver | cells/wl_driver.spice | NAND of wsel and wl_en, then the wordline inverter |
| clk_phase | cells/clk_phase.spice | clock buffer, replica searchline, drivers of both precharge lines, eval, wl_en and blpre_n, and lat and lat_n opened by the replica row |
| cam_core | cells/cam_core.spice | sixteen rows, the replica row, their drivers and clk_phase, with the core supply split by block |
| cam_ctrl | rtl/cam_ctrl.sv, cells/cam_ctrl.spice | input registers with the search mask (k1 = key AND NOT mask, k0 = NOT key AND NOT mask), wordline decode, valid flags, masked match register, lowest-address encoder, match vector, and its d_cosim view |
| rufous_match | cells/rufous_match.spice | the macro: cam_ctrl on vddl and cam_core on vdd |

The row search bench shows the edge order and one search at the slow corner: precharge off before the far searchline rises, the missed row's pair node and matchline falling, the replica row's output falling and opening lat, and the latch closing before eval falls.

![row_search at ss_n40C_1v62](doc/row_search_ss.png)

The plot was made by `python3 benches/plot_row_search.py` from the nominal row_search run at ss_n40C_1v62 of the whole run at commit fbfcf74, on the extracted row. The first cycle matches row 15 alone, the second is the measured cycle (row 14 matched, row 15 off in bit 15), and the third is the stretched evaluate.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| clk | in | clock; high is precharge, low is evaluate or write |
| rst_n | in | active-low reset, clears the valid flags and the pipeline |
| key[15:0] | in | search key, registered at the rising edge |
| mask[15:0] | in | global search mask, registered with the key; a 1 makes that bit compare equal in every word |
| se | in | search enable, registered with the key; a cycle with se and we both low is idle |
| wdata[15:0], waddr[3:0], we | in | write data, address and enable; we high writes whatever se is |
| hit, addr[3:0] | out | hit flag and lowest matching valid address, two cycles after the key; 0 in a write or idle slot |
| match_out[15:0] | out | every valid word that matched, registered with hit and addr; 0 in a write or idle slot |
| vdd | supply | core, 1.62 to 1.98 V |
| vddl | supply | controller and its buffers |
| vss | supply | ground |

## Results

The table below is spec/table.md of the whole sign-off run `make test`, run by `.ci/run` on a clean clone of commit fbfcf74 on 2026-12-24 (signoff run on signoff/rufous_match.toml), with a column added that says where each figure comes from. Every bench that uses ml_row simulates its extracted netlist: row_search holds rows 13 to 15 and the replica as the extracted row, with clk_phase and the drivers as schematics, and the macro benches hold all sixteen rows and the replica extracted. signoff's Status column says "on the schematic" for every row of a configuration of kind models, whatever the netlist. The cell benches and row_energy use the schematic with the drawn tile's wire capacitance. The same run signed off signoff/ml_row.toml (DRC, LVS, extraction, the ml_row_alone delay at five corners and the layout fault).

The run ended SIGNOFF PASS for both configurations. signoff/pending holds no signoff row. It lists only the drawn periphery and the drawn core, which are not built yet. The five planted faults of signoff/rufous_match.toml and signoff/ml_row.toml failed their items, as they must (doc/design_review.rst, Planted faults).

| Row | From | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| Random searches at 100 MHz: wrong hit flag, address or match vector (transistors) | macro, extracted rows | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met on the schematic |
| Average macro supply power, random searches at 100 MHz, controller excluded (transistors) | macro, extracted rows | at most 1 | 0.84326 | mW | tt_027C_1v80 | 0.84326 | 0.84326 | met on the schematic |
| 16-word write-then-search pattern with unwritten words: false hits (transistors) | macro, extracted rows | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met on the schematic |
| 16-word write-then-search pattern with unwritten words: misses (transistors) | macro, extracted rows | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met on the schematic |
| Evaluate clock edge to sense-latch output, one mismatched bit (row, extracted) | extracted row | at most 3.5 | 2.2623 | ns | ss_n40C_1v62 | 2.2623 | 2.2623 | met on the schematic |
| Matched minus one-bit-mismatched matchline at the sense instant, worst sample (row, extracted) | extracted row | at least 300 | 1622.3 | mV | ss_n40C_1v62 sample 1 | 1622.3 | 1623 | met on the schematic |
| Matched pair node droop over a 10 ns evaluate (row, extracted) | extracted row | at most 100 | 88.2 | mV | sf_085C_1v98 | 79.701 | 88.2 | met on the schematic |
| Matched matchline droop over a 10 ns evaluate (row, extracted) | extracted row | at most 100 | 87.18 | mV | ff_085C_1v98 | 86.355 | 87.18 | met on the schematic |
| Cell hold static noise margin, worst sample (schematic) | schematic | at least 250 | 596.8 | mV | ss_n40C_1v62 temp=85 sample 66 | 596.8 | 688.2 | met |
| Matchline energy per random search against a one-path-per-cell NOR row (schematic) | schematic | at most 0.8 | 0.57916 |  | tt_027C_1v80 | 0.57916 | 0.57916 | met on the schematic (stretch) |
| Pair-node energy per random search beside the matchline energy (schematic) | schematic | no limit | 135.41 | fJ | tt_027C_1v80 | 135.41 | 135.41 | measured on the schematic (stretch) |
| Real-number model against transistors on search delay, parameters from this corner's block runs | model against extracted row | at most 15 | 0.91853 | % | fs_085C_1v62 | 0.22518 | 0.91853 | met on the schematic |
| Self-checking controller bench around the macro model | model | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met |
| Outputs unknown after reset, Icarus | controller RTL | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met |
| Detailed-route violations of the controller | controller, routed | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met |
| Controller setup slack, slow library, 5% derate | controller, routed | at least 0 | 1.3549 | ns | tt_027C_1v80 | 1.3549 | 1.3549 | met |
| Controller hold slack, slow library, 5% derate | controller, routed | at least 0 | 0.4678 | ns | tt_027C_1v80 | 0.4678 | 0.4678 | met |
| Controller setup slack, fast library, 5% derate | controller, routed | at least 0 | 1.5323 | ns | tt_027C_1v80 | 1.5323 | 1.5323 | met |
| Controller hold slack, fast library, 5% derate | controller, routed | at least 0 | 0.1551 | ns | tt_027C_1v80 | 0.1551 | 0.1551 | met |
| Pair precharge off before the far searchline rises (extracted row, schematic drivers) | extracted rows, schematic drivers | at least 0 | 0.052356 | ns | ff_085C_1v98 | 0.052356 | 0.11793 | met on the schematic |
| Far searchline low before pair precharge on (extracted row, schematic drivers) | extracted rows, schematic drivers | at least 0 | 0.25148 | ns | ff_085C_1v98 | 0.25148 | 0.39934 | met on the schematic |
| Pair precharge on before matchline precharge on (extracted row, schematic drivers) | extracted rows, schematic drivers | at least 0 | 0.53855 | ns | ff_085C_1v98 | 0.53855 | 0.98502 | met on the schematic |
| Sense latch closed before eval falls (extracted row, schematic drivers) | extracted rows, schematic drivers | at least 0 | 0.11084 | ns | ff_085C_1v98 | 0.11084 | 0.21627 | met on the schematic |
| Highest match output of a row that misses in two searches, one bit off at the far pair in the second (extracted row, schematic drivers) | extracted rows, schematic drivers | at most 10 | 0.12862 | % | ff_085C_1v98 | 0.096391 | 0.12862 | met on the schematic |
| Highest match output of a row that misses in two searches, worst sample (extracted row, schematic drivers) | extracted rows, schematic drivers | at most 10 | 0.10347 | % | ss_n40C_1v62 sample 16 | 0.087916 | 0.10347 | met on the schematic |
| Matched pair node lift above its precharged level over a 10 ns evaluate (row, extracted) | extracted row | no limit | 79.513 | mV | ff_085C_1v98 | 79.513 | 87.921 | measured on the schematic (stretch) |
| Matched pair node fall below its precharged level over a 10 ns evaluate (row, extracted) | extracted row | no limit | 0.18701 | mV | ff_085C_1v98 | 0.18701 | 0.27914 | measured on the schematic (stretch) |
| Matched matchline lift above its precharged level over a 10 ns evaluate (row, extracted) | extracted row | no limit | 86.944 | mV | ff_085C_1v98 | 85.964 | 86.944 | measured on the schematic (stretch) |
| Matched matchline fall below its precharged level over a 10 ns evaluate (row, extracted) | extracted row | no limit | 0.23531 | mV | ff_085C_1v98 | 0.23531 | 0.391 | measured on the schematic (stretch) |
| Average macro supply power in idle cycles at 100 MHz, controller excluded (transistors) | macro, extracted rows | at most 0.05 | 0.0046411 | mW | tt_027C_1v80 | 0.0046411 | 0.0046411 | met on the schematic |
| Shortest wordline pulse that writes, half the write phase at most (schematic) | schematic | at most 2.5 | 0.37699 | ns | fs_085C_1v62 | 0.35345 | 0.37699 | met on the schematic |
| Shortest wordline pulse that writes, worst of 30 samples (schematic) | schematic | at most 2.5 | 0.47806 | ns | fs_085C_1v62 sample 11 | 0.35314 | 0.47806 | met on the schematic |
| Unwritten-word searches whose unmasked latch bit was high (transistors) | macro, extracted rows | at least 5 | 5 |  | tt_027C_1v80 | 5 | 5 | met on the schematic |
| Unwritten-word searches in the write-then-search pattern | macro, extracted rows | no limit | 5 |  | tt_027C_1v80 | 5 | 5 | measured on the schematic (stretch) |
| Controller outputs not cleared in and after reset, Icarus | controller RTL | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met |
| Model random searches with a wrong hit flag or address (model) | model | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met on the schematic |
| Model power over 10,000 seeded random searches at 100 MHz, energy per event from this corner's block runs (model) | model | no limit | 0.8832 | mW | tt_027C_1v80 | 0.8832 | 0.8832 | measured on the schematic (stretch) |
| Model energy per idle cycle, clock running with sen and wen low, from this corner's block runs (model) | model | no limit | 0.05563 | pJ | tt_027C_1v80 | 0.04268 | 0.23427 | measured on the schematic (stretch) |
| Model power of idle cycles at 100 MHz (model) | model | no limit | 0.005563 | mW | tt_027C_1v80 | 0.005563 | 0.005563 | measured on the schematic (stretch) |
| Model energy per search with mask 0x00FF, 2,000 seeded searches, from this corner's block runs (model) | model | no limit | 6.5072 | pJ | tt_027C_1v80 | 5.1385 | 8.3337 | measured on the schematic (stretch) |
| Model energy per write cycle, from this corner's block runs (model) | model | no limit | 2.2701 | pJ | tt_027C_1v80 | 1.8108 | 2.947 | measured on the schematic (stretch) |
| Model masked-search and idle slots with a wrong hit, addr or match_out (model) | model | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met on the schematic |

In the same run's macro_random_search at tt_027C_1v80 (24 unmasked random searches, core supply split by block), a search took 8.43 pJ: rows with the replica 4.36 pJ, searchline drivers 1.81 pJ, clk_phase 2.20 pJ, bitline and write drivers 0.06 pJ, wordline drivers 0.002 pJ. That is 0.843 mW at 100 MHz. An idle cycle took 0.046 pJ (0.0046 mW) over the four idle periods after the searches. doc/energy.rst sets these against the budget line by line.

## Commands

Two commands do all the set-up and work. The first runs the main job, a whole-macro write and search at the typical corner, and prints each output slot's hit and address beside the expected ones:

    make demo

On a fresh clone it takes about 12 minutes (doc/runtime.rst).

The second builds everything from source and passes the tests (the unit tests of the project's own measurements, the controller's smoke test, and `signoff run` on each configuration in signoff/):

    make test

CI runs `.ci/run`, which installs what the tests use and then runs `make test`. `make test` took 41 minutes on this 8-core machine in the run above (doc/runtime.rst gives its CPU time against the speed probe). `make test` first draws the row (`make layout`) and extracts it (`make extract`), because the unit tests hold the benches' storage node names and wire loads against the extracted netlist.

The controller's place and route runs inside the sign-off run as the bench ctrl_flow; you can also run it alone with `bash flow/ctrl_flow.sh`, which writes into build/flow/ and prints the routed slack at the slow and fast libraries. The real-number model compiles with `iverilog -g2012 -I tests/cases/model_params/tt_027C_1v80 model/rufous_match_model.sv rtl/cam_ctrl.sv` and your own testbench (model/README.md). Its parameters are committed for all five corners, so you can pick any folder under tests/cases/model_params/ without running ngspice.

The datasheet's plots come from a sign-off run's spec folder: `python3 benches/plot_results.py SPEC` draws the sense margin, the hold butterfly and the energy by block, `python3 benches/plot_row_search.py` the row search waveform, and `python3 benches/plot_search_rate.py --spec SPEC` the model's power against search rate at every corner with the transistor figures at tt. They need matplotlib, which `make setup` does not install because no test draws a plot.

Two targets run outside CI and record their results in doc/: `make crossings` runs the shortest benches at the corner crossings and writes doc/crossings.rst, and `$PYTHON_EXE layout/ml_row_png.py` after `make layout` redraws doc/ml_row.png.

The project needs the `signoff` sign-off tool on the PATH, OpenROAD-flow-scripts (in $FLOW_HOME, or /opt/orfs/flow when that is not set), with ngspice 45 built with d_cosim and its Icarus shim, Icarus Verilog, Magic with the kit's sky130A technology under $PDK_ROOT, and Python 3 with NumPy and pytest. `signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row not met yet and every part not built yet, with its reason.

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | the user guide: ports, timing, operating conditions, results, energy, area and the main plots |
| model/README.md | the real-number model of the macro, how to compile it and what it leaves out |
| doc/design_review.rst | findings of the design review, with their tests and status |
| doc/failures.rst | design failures met on the way, with cause and fix |
| doc/energy.rst | the energy budget against the measured energy per search |
| doc/layout.rst | the drawn row, its size and its extracted wire capacitance against the estimates |
| doc/crossings.rst | the shortest benches at the corner crossings, run outside CI |
| doc/runtime.rst | CPU and wall times of every bench and of the whole sign-off run |
