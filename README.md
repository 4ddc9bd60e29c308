# rufous-match

rufous-match is a 16-word by 16-bit binary content-addressable memory macro on SKY130, one tile of a network switch's flow-lookup table. It searches once a cycle at 100 MHz and returns a hit flag, the 4-bit address of the lowest matching valid word and the vector of every matching valid word, two cycles after the key. A global search mask makes chosen key bits compare equal in every word, and a cycle with search enable low is idle and draws little more than the clock.

Its matchlines use the common match line scheme. Two bit cells share one dynamic pair node, precharged with the matchline and pulled low through the four XOR compare stacks of the pair. An inverter on that node drives one discharge nFET, so each matchline carries eight drains instead of sixteen, and a search charges and dumps half the matchline capacitance of a plain NOR row. The scheme is described in "Low power content addressable memory using common match line scheme for high performance processors" (K. Muralidharan, S. Uma Maheswari, T. Balakumaran, 2024), section 4.

The analog blocks are hand-written SPICE on sky130_fd_pr nfet_01v8 and pfet_01v8, with junction areas. The matchline row ml_row, the searchline, write and wordline drivers and clk_phase are each drawn by one short Magic script in layout/ from the kit's device generators, and every bench that uses one of them simulates its extracted netlist. The core still joins them in the schematic cam_core.spice, with estimated spines. The controller is synthesisable SystemVerilog for sky130_fd_sc_hd and runs inside ngspice through d_cosim.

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
| sl_driver | cells/sl_driver.spice, layout/sl_driver.tcl | NAND of k1 and eval, then the searchline inverter, for SL, and the same from k0 for SLB |
| wr_driver | cells/wr_driver.spice, layout/wr_driver.tcl | bitline precharge and equaliser, write pull-down stacks |
| wl_driver | cells/wl_driver.spice, layout/wl_driver.tcl | NAND of wsel and wl_en, then the wordline inverter |
| clk_phase | cells/clk_phase.spice, layout/clk_phase.tcl | clock buffer, replica searchline, drivers of both precharge lines, eval, wl_en and blpre_n, and lat and lat_n opened by the replica row |
| cam_core | cells/cam_core.spice | sixteen rows, the replica row, their drivers and clk_phase, with the core supply split by block |
| cam_ctrl | rtl/cam_ctrl.sv, cells/cam_ctrl.spice | input registers with the search mask (k1 = key AND NOT mask, k0 = NOT key AND NOT mask), wordline decode, valid flags, masked match register, lowest-address encoder, match vector, and its d_cosim view |
| rufous_match | cells/rufous_match.spice | the macro: cam_ctrl on vddl and cam_core on vdd |

The row search bench shows the edge order and one search at the slow corner: precharge off before the far searchline rises, the missed row's pair node and matchline falling, the replica row's output falling and opening lat, and the latch closing before eval falls.

![row_search at ss_n40C_1v62](doc/row_search_ss.png)

The plot was made by `python3 benches/plot_row_search.py` from the nominal row_search run at ss_n40C_1v62 of the whole run at commit a63386b, on the extracted row, drivers and clk_phase. The first cycle matches row 15 alone, the second is the measured cycle (row 14 matched, row 15 off in bit 15), and the third is the stretched evaluate.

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

The table below is spec/table.md of the whole sign-off run `make test`, run by `.ci/run` on a clean clone of commit a63386b on 2026-12-24 (signoff run on signoff/rufous_match.toml), with a column added that says where each figure comes from. Every bench that uses ml_row, a driver or clk_phase simulates its extracted netlist: row_search holds rows 13 to 15, the replica, all the drivers it uses and clk_phase as extractions, and the macro benches hold all sixteen rows, the replica, the drivers and clk_phase extracted, joined by the estimated spines of cam_core.spice. signoff's Status column says "on the schematic" for every row of a configuration of kind models, whatever the netlist. cell_hold and cell_write use the schematic pair tile, and row_energy builds its row from the schematic tiles with the drawn tile's wire capacitance. The same run signed off signoff/core.toml (DRC, LVS, extraction and one delay row at five corners for each drawn driver and clk_phase, with its layout fault, doc/layout.rst) and signoff/ml_row.toml (the same for the row).

The run ended SIGNOFF PASS for all three configurations. signoff/pending holds no signoff row. It lists the drawn core, which is not built yet, and the row's self-abutment errors that the core assembly must clear. The six planted faults of the three configurations failed their items, as they must (doc/design_review.rst, Planted faults).

| Row | From | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| Random searches at 100 MHz: wrong hit flag, address or match vector (transistors) | macro, extracted rows and drivers | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met on the schematic |
| Average macro supply power, random searches at 100 MHz, controller excluded (transistors) | macro, extracted rows and drivers | at most 1 | 0.87686 | mW | tt_027C_1v80 | 0.87686 | 0.87686 | met on the schematic |
| 16-word write-then-search pattern with unwritten words: false hits (transistors) | macro, extracted rows and drivers | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met on the schematic |
| 16-word write-then-search pattern with unwritten words: misses (transistors) | macro, extracted rows and drivers | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met on the schematic |
| Evaluate clock edge to sense-latch output, one mismatched bit (row, extracted) | extracted row and drivers | at most 3.5 | 2.4785 | ns | ss_n40C_1v62 | 2.4785 | 2.4785 | met on the schematic |
| Matched minus one-bit-mismatched matchline at the sense instant, worst sample (row, extracted) | extracted row and drivers | at least 300 | 1622.5 | mV | ss_n40C_1v62 sample 13 | 1622.5 | 1623 | met on the schematic |
| Matched pair node droop over a 10 ns evaluate (row, extracted) | extracted row and drivers | at most 100 | 88.095 | mV | sf_085C_1v98 | 81.419 | 88.095 | met on the schematic |
| Matched matchline droop over a 10 ns evaluate (row, extracted) | extracted row and drivers | at most 100 | 85.374 | mV | ff_085C_1v98 | 85.221 | 85.374 | met on the schematic |
| Cell hold static noise margin, worst sample (schematic) | schematic | at least 250 | 596.8 | mV | ss_n40C_1v62 temp=85 sample 66 | 596.8 | 688.2 | met |
| Matchline energy per random search against a one-path-per-cell NOR row (schematic) | schematic row, extracted drivers | at most 0.8 | 0.58505 |  | tt_027C_1v80 | 0.58505 | 0.58505 | met on the schematic (stretch) |
| Pair-node energy per random search beside the matchline energy (schematic) | schematic row, extracted drivers | no limit | 135.37 | fJ | tt_027C_1v80 | 135.37 | 135.37 | measured on the schematic (stretch) |
| Real-number model against transistors on search delay, parameters from this corner's block runs | model against extracted row and drivers | at most 15 | 0.63796 | % | sf_085C_1v98 | 0.15345 | 0.63796 | met on the schematic |
| Self-checking controller bench around the macro model | model | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met |
| Outputs unknown after reset, Icarus | controller RTL | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met |
| Detailed-route violations of the controller | controller, routed | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met |
| Controller setup slack, slow library, 5% derate | controller, routed | at least 0 | 1.3549 | ns | tt_027C_1v80 | 1.3549 | 1.3549 | met |
| Controller hold slack, slow library, 5% derate | controller, routed | at least 0 | 0.4678 | ns | tt_027C_1v80 | 0.4678 | 0.4678 | met |
| Controller setup slack, fast library, 5% derate | controller, routed | at least 0 | 1.5323 | ns | tt_027C_1v80 | 1.5323 | 1.5323 | met |
| Controller hold slack, fast library, 5% derate | controller, routed | at least 0 | 0.1551 | ns | tt_027C_1v80 | 0.1551 | 0.1551 | met |
| Pair precharge off before the far searchline rises (extracted row and drivers) | extracted rows and drivers | at least 0 | 0.08166 | ns | ff_085C_1v98 | 0.08166 | 0.18414 | met on the schematic |
| Far searchline low before pair precharge on (extracted row and drivers) | extracted rows and drivers | at least 0 | 0.30593 | ns | ff_085C_1v98 | 0.30593 | 0.55101 | met on the schematic |
| Pair precharge on before matchline precharge on (extracted row and drivers) | extracted rows and drivers | at least 0 | 0.69122 | ns | ff_085C_1v98 | 0.69122 | 1.3762 | met on the schematic |
| Sense latch closed before eval falls (extracted row and drivers) | extracted rows and drivers | at least 0 | 0.14771 | ns | ff_085C_1v98 | 0.14771 | 0.30449 | met on the schematic |
| Highest match output of a row that misses in two searches, one bit off at the far pair in the second (extracted row and drivers) | extracted rows and drivers | at most 10 | 0.13076 | % | ff_085C_1v98 | 0.095489 | 0.13076 | met on the schematic |
| Highest match output of a row that misses in two searches, worst sample (extracted row and drivers) | extracted rows and drivers | at most 10 | 0.10447 | % | ss_n40C_1v62 sample 21 | 0.085681 | 0.10447 | met on the schematic |
| Matched pair node lift above its precharged level over a 10 ns evaluate (row, extracted) | extracted row and drivers | no limit | 81.148 | mV | ff_085C_1v98 | 81.148 | 87.693 | measured on the schematic (stretch) |
| Matched pair node fall below its precharged level over a 10 ns evaluate (row, extracted) | extracted row and drivers | no limit | 0.27027 | mV | ff_085C_1v98 | 0.27027 | 0.40203 | measured on the schematic (stretch) |
| Matched matchline lift above its precharged level over a 10 ns evaluate (row, extracted) | extracted row and drivers | no limit | 85.106 | mV | ff_085C_1v98 | 84.891 | 85.106 | measured on the schematic (stretch) |
| Matched matchline fall below its precharged level over a 10 ns evaluate (row, extracted) | extracted row and drivers | no limit | 0.26764 | mV | ff_085C_1v98 | 0.26764 | 0.3297 | measured on the schematic (stretch) |
| Average macro supply power in idle cycles at 100 MHz, controller excluded (transistors) | macro, extracted rows and drivers | at most 0.05 | 0.0052421 | mW | tt_027C_1v80 | 0.0052421 | 0.0052421 | met on the schematic |
| Shortest wordline pulse that writes, half the write phase at most (schematic) | schematic cells, extracted drivers | at most 2.5 | 0.38952 | ns | fs_085C_1v62 | 0.37821 | 0.38952 | met on the schematic |
| Shortest wordline pulse that writes, worst of 30 samples (schematic) | schematic cells, extracted drivers | at most 2.5 | 0.50692 | ns | fs_085C_1v62 sample 11 | 0.36675 | 0.50692 | met on the schematic |
| Unwritten-word searches whose unmasked latch bit was high (transistors) | macro, extracted rows and drivers | at least 5 | 5 |  | tt_027C_1v80 | 5 | 5 | met on the schematic |
| Unwritten-word searches in the write-then-search pattern | macro, extracted rows and drivers | no limit | 5 |  | tt_027C_1v80 | 5 | 5 | measured on the schematic (stretch) |
| Controller outputs not cleared in and after reset, Icarus | controller RTL | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met |
| Model random searches with a wrong hit flag or address (model) | model | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met on the schematic |
| Model power over 10,000 seeded random searches at 100 MHz, energy per event from this corner's block runs (model) | model | no limit | 0.91406 | mW | tt_027C_1v80 | 0.91406 | 0.91406 | measured on the schematic (stretch) |
| Model energy per idle cycle, clock running with sen and wen low, from this corner's block runs (model) | model | no limit | 0.06202 | pJ | tt_027C_1v80 | 0.04809 | 0.24702 | measured on the schematic (stretch) |
| Model power of idle cycles at 100 MHz (model) | model | no limit | 0.006202 | mW | tt_027C_1v80 | 0.006202 | 0.006202 | measured on the schematic (stretch) |
| Model energy per search with mask 0x00FF, 2,000 seeded searches, from this corner's block runs (model) | model | no limit | 6.7612 | pJ | tt_027C_1v80 | 5.3368 | 8.64 | measured on the schematic (stretch) |
| Model energy per write cycle, from this corner's block runs (model) | model | no limit | 2.4748 | pJ | tt_027C_1v80 | 1.969 | 3.2225 | measured on the schematic (stretch) |
| Model masked-search and idle slots with a wrong hit, addr or match_out (model) | model | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met on the schematic |

In the same run's macro_random_search at tt_027C_1v80 (24 unmasked random searches, core supply split by block), a search took 8.77 pJ: rows with the replica 4.37 pJ, searchline drivers 1.94 pJ, clk_phase 2.39 pJ, bitline and write drivers 0.06 pJ, wordline drivers 0.003 pJ. That is 0.877 mW at 100 MHz, 0.034 mW more than with the schematic drivers and clk_phase (run of fbfcf74), from the wire that the drawn blocks carry on eval, the searchlines' driver ends and clk_phase's inner nets. An idle cycle took 0.052 pJ (0.0052 mW) over the four idle periods after the searches. doc/energy.rst sets the figures of an earlier run against the budget line by line.

## Commands

Two commands do all the set-up and work. The first runs the main job, a whole-macro write and search at the typical corner, and prints each output slot's hit and address beside the expected ones:

    make demo

On a fresh clone it takes about 12 minutes (doc/runtime.rst).

The second builds everything from source and passes the tests (the unit tests of the project's own measurements, the controller's smoke test, and `signoff run` on each configuration in signoff/):

    make test

CI runs `.ci/run`, which installs what the tests use and then runs `make test`. `make test` took 38 minutes on this 8-core machine in the run above (doc/runtime.rst gives its CPU time against the speed probe). `make test` first draws every block (`make layout`) and extracts the row (`make extract`), because the unit tests hold the benches' storage node names and wire loads against the extracted row.

The controller's place and route runs inside the sign-off run as the bench ctrl_flow; you can also run it alone with `bash flow/ctrl_flow.sh`, which writes into build/flow/ and prints the routed slack at the slow and fast libraries. The real-number model compiles with `iverilog -g2012 -I tests/cases/model_params/tt_027C_1v80 model/rufous_match_model.sv rtl/cam_ctrl.sv` and your own testbench (model/README.md). Its parameters are committed for all five corners, so you can pick any folder under tests/cases/model_params/ without running ngspice.

The datasheet's plots come from a sign-off run's spec folder: `python3 benches/plot_results.py SPEC` draws the sense margin, the hold butterfly and the energy by block, `python3 benches/plot_row_search.py` the row search waveform, and `python3 benches/plot_search_rate.py --spec SPEC` the model's power against search rate at every corner with the transistor figures at tt. They need matplotlib, which `make setup` does not install because no test draws a plot.

Two targets run outside CI and record their results in doc/: `make crossings` runs the shortest benches at the corner crossings and writes doc/crossings.rst, and `$PYTHON_EXE layout/ml_row_png.py` and `$PYTHON_EXE layout/periphery_png.py` after `make layout` redraw doc/ml_row.png and doc/periphery.png.

The project needs the `signoff` sign-off tool on the PATH, OpenROAD-flow-scripts (in $FLOW_HOME, or /opt/orfs/flow when that is not set), with ngspice 45 built with d_cosim and its Icarus shim, Icarus Verilog, Magic with the kit's sky130A technology under $PDK_ROOT, and Python 3 with NumPy and pytest. `signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row not met yet and every part not built yet, with its reason.

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | the user guide: ports, timing, operating conditions, results, energy, area and the main plots |
| model/README.md | the real-number model of the macro, how to compile it and what it leaves out |
| doc/design_review.rst | findings of the design review, with their tests and status |
| doc/failures.rst | design failures met on the way, with cause and fix |
| doc/energy.rst | the energy budget against the measured energy per search |
| doc/layout.rst | the drawn row, drivers and clk_phase, their sizes and their extracted wire capacitance against the estimates |
| doc/crossings.rst | the shortest benches at the corner crossings, run outside CI |
| doc/runtime.rst | CPU and wall times of every bench and of the whole sign-off run |
