# rufous-match

rufous-match is a 16-word by 16-bit binary content-addressable memory macro on SKY130, one tile of a network switch's flow-lookup table. It searches once a cycle at 100 MHz and returns a hit flag, the 4-bit address of the lowest matching valid word and the vector of every matching valid word, two cycles after the key. A global search mask makes chosen key bits compare equal in every word, and a cycle with search enable low is idle and draws little more than the clock.

Its matchlines use the common match line scheme. Two bit cells share one dynamic pair node, precharged with the matchline and pulled low through the four XOR compare stacks of the pair. An inverter on that node drives one discharge nFET, so each matchline carries eight drains instead of sixteen, and a search charges and dumps much less matchline capacitance than a plain NOR row. The scheme is described in "Low power content addressable memory using common match line scheme for high performance processors" (K. Muralidharan, S. Uma Maheswari, T. Balakumaran, 2024), section 4. The paper's savings of 13 to 60% (section 4, Fig. 8 and Table 1) are for an evaluation node built as a static pull-up and pull-down network, while this pair node is dynamic and precharged in every cycle, so they are not this circuit's.

The matchline ratio is not the whole row. In row_energy at tt_027C_1v80 (the whole run of commit 4e6a309) the common row's matchline takes 0.584 times the NOR row's energy, but a random search takes 333.2 fJ on the whole common row against 135.8 fJ on a NOR row of the same cells, 2.45 times as much. The common row's figure counts its matchline (79.3 fJ), its pair nodes (138.9 fJ), its pair inverters (49.0 fJ) and its share of pre_pair_n with the driver in clk_phase (66.1 fJ). The scheme saves on the matchline, but every mismatched pair discharges its pair node and pre_pair_n switches in every search, so the common row draws more at every count of mismatched pairs (71.2 against 2.7 fJ with none, 178.7 against 137.6 fJ with one, in row_energy_sweep on commit 9f685e9). What it buys is speed: with one mismatched bit its sense trips 0.565 ns after the searchline at ss_n40C_1v62, against 0.874 ns for the NOR row (doc/row_energy.rst).

The analog blocks are hand-written SPICE on sky130_fd_pr nfet_01v8 and pfet_01v8, with junction areas. The matchline row ml_row, the searchline, write and wordline drivers and clk_phase are each drawn by one short Magic script in layout/ from the kit's device generators, and every bench that uses one of them simulates its extracted netlist. A sixth script, layout/cam_core.tcl, places them into the core with its spines, straps and pins, Magic writes the core's LEF, and every macro bench simulates the core's flat extraction. The controller is synthesisable SystemVerilog for sky130_fd_sc_hd and runs inside ngspice through d_cosim.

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
| cam_core | cells/cam_core.spice, layout/cam_core.tcl | sixteen rows flipped in pairs, the replica row behind a spacer, their drivers and clk_phase, with the core supply split by block; 122.70 um by 119.00 um |
| cam_ctrl | rtl/cam_ctrl.sv, cells/cam_ctrl.spice | input registers with the search mask (k1 = key AND NOT mask, k0 = NOT key AND NOT mask), wordline decode, valid flags, masked match register, lowest-address encoder, match vector, and its d_cosim view |
| rufous_match | cells/rufous_match.spice | the macro: cam_ctrl on vddl and cam_core on vdd |

The row search bench shows the edge order and one search at the slow corner: precharge off before the far searchline rises, the missed row's pair node and matchline falling, the replica row's output falling and opening lat, and the latch closing before eval falls.

![row_search at ss_n40C_1v62](doc/row_search_ss.png)

The plot was made by `python3 benches/plot_row_search.py` from a nominal `signoff sim` run of row_search at ss_n40C_1v62 on 2026-12-25 on commit 5893794, on the extracted row, drivers and clk_phase with the spines of the drawn core. The first panel draws clk, eval, the replica row's output and lat each on its own baseline. The first cycle matches row 15 alone, the second is the measured cycle (row 14 matched, row 15 off in bit 15), and the third is the stretched evaluate.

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

The table below is spec/table.md of the whole sign-off run `make test`, run by `.ci/run` on a clean clone of commit 4e6a309 on 2026-12-25 (signoff run on signoff/rufous_match.toml), with a column added that says where each figure comes from. The macro benches simulate the flat extraction of the drawn core, in which every row, driver, spine and strap is drawn. row_search holds rows 13 to 15, so its droop rows do not cover row 0, whose matchline fails the matchline droop row by this greatest-minus-least definition (datasheet, Results). It holds them, the replica, the drivers it uses and clk_phase as their own extractions, with the other rows and the spines as loads taken from the core's extraction (doc/layout.rst, Extracted spines). signoff's Status column says "on the schematic" for every row of a configuration of kind models, whatever the netlist. cell_hold and cell_write use the schematic pair tile, and row_energy builds its row from the schematic tiles with the drawn tile's wire capacitance. The same run signed off signoff/core.toml (DRC, LVS, extraction and LEF of the core and every drawn block, one delay row at five corners for each driver and clk_phase, the core's own write-and-search rows at tt, ss and ff, and two layout faults, doc/layout.rst) and signoff/ml_row.toml (the same for the row).

The run ended SIGNOFF PASS for all three configurations. signoff/pending lists no row of the specification: it holds the ternary variant, not built yet, and the goal of 1.0 mW at ff_085C_1v98 and sf_085C_1v98, missed. The seven planted faults of the three configurations failed their items, as they must (doc/design_review.rst, Planted faults).

| Row | From | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| Random searches at 100 MHz: wrong hit flag, address or match vector (transistors) | macro, flat extracted core | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met on the schematic |
| Average macro supply power, random searches at 100 MHz, controller excluded (transistors) | macro, flat extracted core | at most 1 | 0.90004 | mW | tt_027C_1v80 | 0.90004 | 0.90004 | met on the schematic |
| 16-word write-then-search pattern with unwritten words: false hits (transistors) | macro, flat extracted core | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met on the schematic |
| 16-word write-then-search pattern with unwritten words: misses (transistors) | macro, flat extracted core | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met on the schematic |
| Evaluate clock edge to sense-latch output, one mismatched bit (row, extracted) | extracted row and drivers | at most 3.5 | 2.5924 | ns | ss_n40C_1v62 | 2.5924 | 2.5924 | met on the schematic |
| Matched minus one-bit-mismatched matchline at the sense instant, worst sample (row, extracted) | extracted row and drivers | at least 300 | 1622.1 | mV | ss_n40C_1v62 sample 9 | 1622.1 | 1622.7 | met on the schematic |
| Matched pair node droop over a 10 ns evaluate (row, extracted) | extracted row and drivers | at most 100 | 73.924 | mV | sf_085C_1v98 | 69.723 | 73.924 | met on the schematic |
| Matched matchline droop over a 10 ns evaluate (row, extracted) | extracted row and drivers | at most 100 | 78.82 | mV | ff_085C_1v98 | 78.448 | 78.82 | met on the schematic |
| Cell hold static noise margin, worst sample (schematic) | schematic | at least 250 | 596.8 | mV | ss_n40C_1v62 temp=85 sample 66 | 596.8 | 688.2 | met |
| Matchline energy per random search against a one-path-per-cell NOR row (schematic) | schematic row, extracted drivers | at most 0.8 | 0.5838 |  | tt_027C_1v80 | 0.5838 | 0.5838 | met on the schematic (stretch) |
| Pair-node energy per random search beside the matchline energy (schematic) | schematic row, extracted drivers | no limit | 138.85 | fJ | tt_027C_1v80 | 138.85 | 138.85 | measured on the schematic (stretch) |
| Real-number model against transistors on search delay, parameters from this corner's block runs | model against extracted row and drivers | at most 15 | 0.62618 | % | sf_085C_1v98 | 0.24074 | 0.62618 | met on the schematic |
| Self-checking controller bench around the macro model | model | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met |
| Outputs unknown after reset, Icarus | controller RTL | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met |
| Detailed-route violations of the controller | controller, routed | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met |
| Controller setup slack, slow library, 5% derate | controller, routed | at least 0 | 1.3549 | ns | tt_027C_1v80 | 1.3549 | 1.3549 | met |
| Controller hold slack, slow library, 5% derate | controller, routed | at least 0 | 0.4678 | ns | tt_027C_1v80 | 0.4678 | 0.4678 | met |
| Controller setup slack, fast library, 5% derate | controller, routed | at least 0 | 1.5323 | ns | tt_027C_1v80 | 1.5323 | 1.5323 | met |
| Controller hold slack, fast library, 5% derate | controller, routed | at least 0 | 0.1551 | ns | tt_027C_1v80 | 0.1551 | 0.1551 | met |
| Pair precharge off before the far searchline rises (extracted row and drivers) | extracted rows and drivers | at least 0 | 0.096692 | ns | ff_085C_1v98 | 0.096692 | 0.21284 | met on the schematic |
| Far searchline low before pair precharge on (extracted row and drivers) | extracted rows and drivers | at least 0 | 0.33392 | ns | ff_085C_1v98 | 0.33392 | 0.60953 | met on the schematic |
| Pair precharge on before matchline precharge on (extracted row and drivers) | extracted rows and drivers | at least 0 | 0.26963 | ns | ff_085C_1v98 | 0.26963 | 0.55069 | met on the schematic |
| Mismatched pair's discharge gate low before matchline precharge on (extracted row and drivers) | extracted rows and drivers | at least 0 | 0.12095 | ns | sf_085C_1v98 | 0.12095 | 0.16382 | met on the schematic |
| Sense latch closed before eval falls (extracted row and drivers) | extracted rows and drivers | at least 0 | 0.12749 | ns | ff_085C_1v98 | 0.12749 | 0.26642 | met on the schematic |
| Highest match output of a row that misses in two searches, one bit off at the far pair in the second (extracted row and drivers) | extracted rows and drivers | at most 10 | 0.13645 | % | ff_085C_1v98 | 0.096473 | 0.13645 | met on the schematic |
| Highest match output of a row that misses in two searches, worst sample (extracted row and drivers) | extracted rows and drivers | at most 10 | 0.10819 | % | ss_n40C_1v62 sample 21 | 0.0897 | 0.10819 | met on the schematic |
| Matched pair node lift above its precharged level over a 10 ns evaluate (row, extracted) | extracted row and drivers | no limit | 69.43 | mV | ff_085C_1v98 | 69.43 | 73.498 | measured on the schematic (stretch) |
| Matched pair node fall below its precharged level over a 10 ns evaluate (row, extracted) | extracted row and drivers | no limit | 0.29326 | mV | ff_085C_1v98 | 0.29326 | 0.42572 | measured on the schematic (stretch) |
| Matched matchline lift above its precharged level over a 10 ns evaluate (row, extracted) | extracted row and drivers | no limit | 78.602 | mV | ff_085C_1v98 | 78.18 | 78.602 | measured on the schematic (stretch) |
| Matched matchline fall below its precharged level over a 10 ns evaluate (row, extracted) | extracted row and drivers | no limit | 0.21787 | mV | ff_085C_1v98 | 0.21787 | 0.26818 | measured on the schematic (stretch) |
| Average macro supply power in idle cycles at 100 MHz, controller excluded (transistors) | macro, flat extracted core | at most 0.05 | 0.0052496 | mW | tt_027C_1v80 | 0.0052496 | 0.0052496 | met on the schematic |
| Shortest wordline pulse that writes, half the write phase at most (schematic) | schematic cells, extracted drivers | at most 2.5 | 0.38952 | ns | fs_085C_1v62 | 0.37821 | 0.38952 | met on the schematic |
| Shortest wordline pulse that writes, worst of 30 samples (schematic) | schematic cells, extracted drivers | at most 2.5 | 0.50692 | ns | fs_085C_1v62 sample 11 | 0.36675 | 0.50692 | met on the schematic |
| Unwritten-word searches whose unmasked latch bit was high (transistors) | macro, flat extracted core | at least 5 | 5 |  | tt_027C_1v80 | 5 | 5 | met on the schematic |
| Unwritten-word searches in the write-then-search pattern | macro, flat extracted core | no limit | 5 |  | tt_027C_1v80 | 5 | 5 | measured on the schematic (stretch) |
| Whole row energy per random search against the NOR row: matchline, pair nodes, pair inverters and the row's share of pre_pair_n (schematic) | schematic row, extracted drivers | no limit | 2.453 |  | tt_027C_1v80 | 2.453 | 2.453 | measured on the schematic (stretch) |
| Common row's whole energy per random search: matchline, pair nodes, pair inverters and its share of pre_pair_n with its driver (schematic) | schematic row, extracted drivers | no limit | 333.22 | fJ | tt_027C_1v80 | 333.22 | 333.22 | measured on the schematic (stretch) |
| NOR row's whole energy per random search, its matchline (schematic) | schematic row, extracted drivers | no limit | 135.84 | fJ | tt_027C_1v80 | 135.84 | 135.84 | measured on the schematic (stretch) |
| Common row's share of pre_pair_n per random search: its wire and gates, and its part of clk_phase's pair precharge stage (schematic) | schematic row, extracted drivers | no limit | 66.105 | fJ | tt_027C_1v80 | 66.105 | 66.105 | measured on the schematic (stretch) |
| Controller outputs not cleared in and after reset, Icarus | controller RTL | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met |
| Model random searches with a wrong hit flag or address (model) | model | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met on the schematic |
| Model power over 10,000 seeded random searches at 100 MHz, energy per event from this corner's block runs (model) | model | no limit | 0.92154 | mW | tt_027C_1v80 | 0.92154 | 0.92154 | measured on the schematic (stretch) |
| Model energy per idle cycle, clock running with sen and wen low, from this corner's block runs (model) | model | no limit | 0.06203 | pJ | tt_027C_1v80 | 0.04783 | 0.24744 | measured on the schematic (stretch) |
| Model power of idle cycles at 100 MHz (model) | model | no limit | 0.006203 | mW | tt_027C_1v80 | 0.006203 | 0.006203 | measured on the schematic (stretch) |
| Model energy per search with mask 0x00FF, 2,000 seeded searches, from this corner's block runs (model) | model | no limit | 6.7834 | pJ | tt_027C_1v80 | 5.3565 | 8.6736 | measured on the schematic (stretch) |
| Model energy per write cycle, from this corner's block runs (model) | model | no limit | 2.5513 | pJ | tt_027C_1v80 | 2.0408 | 3.3 | measured on the schematic (stretch) |
| Model masked-search and idle slots with a wrong hit, addr or match_out (model) | model | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met on the schematic |

In the same run's macro_random_search at tt_027C_1v80 (24 unmasked random searches, core supply split by block), a search took 9.00 pJ: rows with the replica 4.58 pJ, searchline drivers 1.97 pJ, clk_phase 2.38 pJ, bitline and write drivers 0.06 pJ, wordline drivers 0.003 pJ. That is 0.900 mW at 100 MHz, inside the specification's 1.0 mW with 10.0% margin and 0.34 pJ above the energy budget of 8.66 pJ (doc/energy.rst). An idle cycle took 0.052 pJ (0.0052 mW) over the four idle periods after the searches.

The specification sets search power at the typical corner only. At the other corners (`make power-corners` on commit 5893794, doc/energy.rst) the macro draws 0.709 mW at ss_n40C_1v62, 0.749 mW at fs_085C_1v62, 1.103 mW at sf_085C_1v98 and 1.143 mW at ff_085C_1v98, with every search right. 1.0 mW at ff and sf is a goal that the design misses, mostly because search energy grows with the square of the supply, and it stands in signoff/pending.

The clock may run faster than 100 MHz. At ss_n40C_1v62 a search needs the clock low for 3.153 ns and the precharge needs it high for 3.425 ns, so the shortest cycle at a 50% duty cycle is 6.849 ns (146.0 MHz). At 100 MHz the low phase keeps 36.9% and the high phase 31.5% of its 5 ns there, above the 30% margin that every phase must keep (doc/clock_timing.rst).

## Commands

Two commands do all the set-up and work. The first runs the main job, a whole-macro write and search at the typical corner, and prints each output slot's hit and address beside the expected ones:

    make demo

On a fresh clone it takes about 12 minutes (doc/runtime.rst).

The second builds everything from source and passes the tests (the unit tests of the project's own measurements, the controller's smoke test, and `signoff run` on each configuration in signoff/):

    make test

CI runs `.ci/run`, which installs what the tests use and then runs `make test`. `make test` took 30 minutes on this 8-core machine in the run above, and 62 minutes for commit 2ccc53e pinned to two cores (doc/runtime.rst gives its CPU time against the speed probe). `make test` first draws every block and the core (`make layout`) and extracts the row, clk_phase and the core (`make extract`), because the unit tests hold the benches' storage node names and wire loads against those extractions.

The controller's place and route runs inside the sign-off run as the bench ctrl_flow; you can also run it alone with `bash flow/ctrl_flow.sh`, which writes into build/flow/ and prints the routed slack at the slow and fast libraries. The real-number model compiles with `iverilog -g2012 -I tests/cases/model_params/tt_027C_1v80 model/rufous_match_model.sv rtl/cam_ctrl.sv` and your own testbench (model/README.md). Its parameters are committed for all five corners, so you can pick any folder under tests/cases/model_params/ without running ngspice.

The datasheet's plots come from a sign-off run's spec folder: `python3 benches/plot_results.py SPEC` draws the sense margin, the hold butterfly and the energy by block, `python3 benches/plot_row_search.py` the row search waveform, and `python3 benches/plot_search_rate.py --spec SPEC` the model's power against search rate at every corner with the transistor figures at tt. They need matplotlib, which `make setup` does not install because no test draws a plot.

Five targets run outside CI and record their results in doc/:

| Target | What it runs | Record |
|---|---|---|
| `make power-corners` | macro_random_search at all five corners, as many at once as memory allows | doc/power_corners.rst |
| `make clock-timing` | both clock phases at ss, tt and ff, the controller's port timing, and the whole macro at the shortest search phase | doc/clock_timing.rst |
| `make row-energy-sweep` | both rows of row_energy over 0 to 8 mismatched pairs at tt, and their sense delay at ss | doc/row_energy.rst, doc/row_energy_sweep.png |
| `make crossings` | the shortest benches at the corner crossings, with the wire scaled at the passive ones | doc/crossings.rst |
| `$PYTHON_EXE layout/ml_row_png.py`, `layout/periphery_png.py`, `layout/cam_core_png.py` after `make layout` | the layout pictures | doc/ml_row.png, doc/periphery.png, doc/cam_core.png |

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
| doc/power_corners.rst | search and idle power by block at every corner, with the model's figure, run outside CI |
| doc/clock_timing.rst | the shortest clock phases and cycle, and the setup, hold and clock-to-output times of the ports |
| doc/row_energy.rst | the whole row's energy and sense delay against a NOR row |
| doc/runtime.rst | CPU and wall times of every bench and of the whole sign-off run |
