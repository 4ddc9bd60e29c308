# rufous-match real-number model

rufous_match_model.sv is the macro for chip-level simulation. Its top module rufous_match has the macro's logic ports and holds the controller cam_ctrl from rtl/cam_ctrl.sv, unchanged, beside a core model written in the circuit's own equations. Every current, capacitance, trip point, delay and energy comes from rufous_match_params.svh, which benches/model_params.py writes from the block runs of the model_agreement bench at one corner.

The parameters of every corner of the specification are committed, one folder a corner under tests/cases/model_params (tt_027C_1v80, ss_n40C_1v62, ff_085C_1v98, fs_085C_1v62 and sf_085C_1v98), so you can simulate the model at any corner without ngspice. Compile it with Icarus 13, the controller and the parameter folder of the corner you want:

    iverilog -g2012 -I tests/cases/model_params/tt_027C_1v80 -o macro.vvp \
        model/rufous_match_model.sv rtl/cam_ctrl.sv YOUR_BENCH.sv

The bench also writes the parameters of each corner that it runs into its run folder, under model_params/. To refresh a committed folder, copy that file over it.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| clk | in | clock; high is precharge, low is evaluate or write |
| rst_n | in | active-low reset of the controller |
| key[15:0] | in | search key, registered at the rising edge of a search cycle |
| mask[15:0] | in | search mask, registered with the key; a 1 makes that bit compare equal in every row |
| se | in | search enable |
| wdata[15:0], waddr[3:0], we | in | write data, address and enable |
| hit, addr[3:0] | out | hit flag and lowest matching valid address, two cycles after the key |
| match_out[15:0] | out | valid-masked match vector, registered with hit and addr |

## Cycles

The inputs registered at a rising edge set the kind of the cycle whose low phase follows.

| we | se | Cycle | Output slot |
|---|---|---|---|
| 1 | any | write | hit, addr and match_out are 0 |
| 0 | 1 | search, masked where mask has a 1 | the search result |
| 0 | 0 | idle | hit, addr and match_out are 0 |

In an idle cycle no row evaluates and nothing in the core changes, and the controller holds k1 and k0. An unmasked search is a masked search whose mask is 0.

## Search

The controller drives k1 = key AND NOT mask and k0 = NOT key AND NOT mask. At the falling edge of a search cycle, eval rises after the clock-to-eval delay of clk_phase, and the searchline of each driven input rises as a ramp through half supply after the sl_driver delay. A bit of a row mismatches where k1 is 1 and the cell holds 0, or k0 is 1 and the cell holds 1, so a masked bit never mismatches. Every mismatched bit turns on one compare stack of its pair.

A pair node starts at vdd and is discharged by each of its conducting compare stacks. The stack current follows the pair node between its value at vdd and at the pair inverter's trip point, scaled by the measured share at the searchline's voltage. Once the pair node reaches the trip point, its discharge gate rises as a ramp through half supply one pair-inverter delay later. The matchline starts at vdd and is discharged by the current of each rising discharge nFET, scaled the same way by its gate voltage, less the keeper current. A row has sensed when its matchline reaches the sense trip point.

The replica row has one conducting stack at its far pair, on the replica searchline. The latches open one lat delay after the replica has sensed, and each row's match output then follows its sense state after the latch delay until the rising edge closes the latches. cam_ctrl registers the match vector at that edge.

The model steps every voltage with a fixed step of 2 ps. Pairs with the same number of conducting stacks follow the same trajectory, and so do rows with the same count of such pairs, so each trajectory is integrated once a run and reused.

## Writes and contents

In a write cycle the addressed word takes wdata one clock-to-wordline delay after the falling edge. A word not written since power-up holds its own index in every nibble (word 3 holds 0x3333), so an unwritten word can match a key and only the controller's valid mask keeps it from hitting. The stored words are `core.word[0:15]`.

## Energy

Every cycle adds the energy of its kind to its own total and to `core.energy_j`, and counts one event of that kind. A cycle whose controls are unknown, before the first reset, adds nothing.

| Cycle | Energy | Total | Count |
|---|---|---|---|
| unmasked search | SEARCH_FIXED_J, one PAIR_J a pair with a mismatched bit, one MATCHLINE_J a row that senses | `core.search_energy_j` | `core.searches` |
| masked search | as a search, less one SEARCHLINE_BIT_J for each masked bit | `core.masked_energy_j` | `core.masked_searches` |
| write | WRITE_J | `core.write_energy_j` | `core.writes` |
| idle | IDLE_J | `core.idle_energy_j` | `core.idles` |

`core.masked_bits`, `core.pair_discharges`, `core.stack_discharges` and `core.matchline_discharges` count what the searches did, and `core.cycles` counts every falling edge.

All the energies come from the model_phase deck, which runs a search, a write, a search with bits 0 to 7 masked and an idle cycle, each from one falling edge to the next. The supplies of clk_phase, the sixteen searchline drivers, the write and wordline drivers, the replica and the loads of the absent rows are taken whole. Three real rows (matched, off in bit 15, off in every bit) give the pair and matchline energies. The matched row stands for each of the sixteen rows in the fixed search energy, and the mean of the three in the write and idle energies. The searchline energy a masked bit saves is the drop of the searchline drivers' supply in the masked search, shared among its eight masked bits.

The record leaves out the controller and its buffers, changes of k1 and k0 at the searchline drivers, match outputs that change, and the cells that a write flips (the deck's wordline drives a load, not a row). Write energy is taken as independent of the data and the address.

## Testbenches

| Testbench | What it prints |
|---|---|
| rufous_match_delay_tb.sv | model_delay_ns: clock fall to the fall of row 15's match output in a search where row 15 is off in bit 15, after a search that it matched (+stored, +first, +key in hex) |
| rufous_match_energy_tb.sv | 16 writes, seeded unmasked searches (three in four random keys, one in four a stored word), searches with mask 0x00FF, then idle cycles (+seed, +searches, +masked, +idle); the figures below |

| Figure | Meaning |
|---|---|
| model_wrong_outputs | unmasked searches with a wrong hit flag or address, or missing |
| model_energy_pj, model_power_mw | energy per unmasked search, and its power at 100 MHz |
| model_masked_search_energy_pj | energy per search with mask 0x00FF (model_masked_bits is 8) |
| model_idle_energy_pj, model_idle_power_mw | energy per idle cycle, and its power at 100 MHz |
| model_write_energy_pj | energy per write |
| model_mode_wrong_outputs | masked-search and idle slots with a wrong hit, addr or match_out, or missing |

model_power_mw, which the model_search_power row compares with the transistors' search_power, holds unmasked searches alone.

## Power against search rate

benches/plot_search_rate.py runs the energy testbench with the committed parameters of every corner and gives the power at 100 MHz for 0 to 100% of the cycles searching (unmasked random searches, the rest idle). The model adds energy per cycle, so the power at a rate is that share of the energy per search plus the rest of the energy per idle cycle. It prints the table and draws doc/power_vs_search_rate.png. To put the transistor figures at tt beside the model, give the spec folder of a signoff run that holds macro_random_search:

    python3 benches/plot_search_rate.py --spec build/signoff/rufous_match/spec

or the two figures themselves with --transistor-search-mw and --transistor-idle-mw. The script needs matplotlib, which `make setup` does not install.
