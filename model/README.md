# rufous-match real-number model

rufous_match_model.sv is the macro for chip-level simulation. Its top module rufous_match has the macro's logic ports and holds the controller cam_ctrl from rtl/cam_ctrl.sv, unchanged, beside a core model written in the circuit's own equations. Every current, capacitance, trip point, delay and energy comes from rufous_match_params.svh, which benches/model_params.py writes from the block runs of the model_agreement bench at one corner.

Compile it with Icarus 13, the controller and the parameter folder of the corner you want:

    iverilog -g2012 -I tests/cases/model_params/tt_027C_1v80 -o macro.vvp \
        model/rufous_match_model.sv rtl/cam_ctrl.sv YOUR_BENCH.sv

Only the typical corner's parameters are committed. The bench writes the parameters of every corner that it runs into its run folder, under model_params/.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| clk | in | clock; high is precharge, low is evaluate or write |
| rst_n | in | active-low reset of the controller |
| key[15:0] | in | search key, registered at the rising edge |
| wdata[15:0], waddr[3:0], we | in | write data, address and enable; a cycle with we low is a search |
| hit, addr[3:0] | out | hit flag and lowest matching valid address, two cycles after the key |

## Search

At the falling edge of a search cycle, eval rises after the clock-to-eval delay of clk_phase, and each searchline rises as a ramp through half supply after the sl_driver delay. A pair node starts at vdd and is discharged by each of its conducting compare stacks. The stack current follows the pair node between its value at vdd and at the pair inverter's trip point, scaled by the measured share at the searchline's voltage. Once the pair node reaches the trip point, its discharge gate rises as a ramp through half supply one pair-inverter delay later. The matchline starts at vdd and is discharged by the current of each rising discharge nFET, scaled the same way by its gate voltage, less the keeper current. A row has sensed when its matchline reaches the sense trip point.

The replica row has one conducting stack at its far pair, on the replica searchline. The latches open one lat delay after the replica has sensed, and each row's match output then follows its sense state after the latch delay until the rising edge closes the latches. cam_ctrl registers the match vector at that edge.

The model steps every voltage with a fixed step of 2 ps. Pairs with the same number of conducting stacks follow the same trajectory, and so do rows with the same count of such pairs, so each trajectory is integrated once a run and reused.

## Writes and contents

In a write cycle the addressed word takes wdata one clock-to-wordline delay after the falling edge. A word not written since power-up holds its own index in every nibble (word 3 holds 0x3333), so an unwritten word can match a key and only the controller's valid mask keeps it from hitting. The stored words are `core.word[0:15]`.

## Energy

Each search adds a fixed energy (clk_phase, the searchline drivers, the replica, the idle write drivers and the matched rows), one pair energy for each pair with a mismatched bit and one matchline energy for each row that senses. The running total is `core.energy_j`, beside the event counts `core.searches`, `core.pair_discharges` and `core.matchline_discharges`. Write cycles, key changes at the searchline drivers and match outputs that change add nothing.

## Testbenches

| Testbench | What it prints |
|---|---|
| rufous_match_delay_tb.sv | model_delay_ns: clock fall to the fall of row 15's match output in a search where row 15 is off in bit 15, after a search that it matched (+stored, +first, +key in hex) |
| rufous_match_energy_tb.sv | 16 writes, then seeded searches, three in four random keys and one in four a stored word (+seed, +searches): model_wrong_outputs, model_energy_pj per search and model_power_mw at 100 MHz |
