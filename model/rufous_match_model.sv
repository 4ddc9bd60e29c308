// rufous-match real-number model
`timescale 1ns/1ps

module rufous_match_core (
    input  logic        clk,
    input  logic [15:0] k1,
    input  logic [15:0] k0,
    input  logic        sen,
    input  logic [15:0] wdata_q,
    input  logic        wen,
    input  logic [15:0] wsel,
    output logic [15:0] match
);

`include "rufous_match_params.svh"

    localparam int WORDS = 16;
    localparam int PAIRS = 8;
    localparam real NS = 1.0e9;
    localparam real STEP_NS = 0.002;
    localparam real STEP_S = STEP_NS / NS;

    // Stored words and the state of the last search
    logic [15:0] word [WORDS];
    int          one_stack [WORDS];
    int          two_stacks [WORDS];
    real         sense_at_ns [WORDS];
    logic [WORDS-1:0] sensed;
    logic        lat = 1'b0;
    real         lat_open_ns = -1.0;
    logic [WORDS-1:0] passing;
    real         pass_ns [WORDS];

    // Trajectories from eval rise, integrated on first use and kept. Every pair with the same
    // number of conducting stacks follows the same pair node, and every row with the same
    // count of such pairs follows the same matchline, so each is integrated once a run.
    real         pair_trip_kept_ns [3];
    real         sense_kept_ns [(PAIRS + 1) * (PAIRS + 1)];
    real         replica_sense_kept_ns = -1.0;

    // Energy record: every cycle is one of these four events, each with its count and its energy
    int searches = 0;
    int masked_searches = 0;
    int writes = 0;
    int idles = 0;
    int cycles = 0;
    int masked_bits = 0;
    int pair_discharges = 0;
    int stack_discharges = 0;
    int matchline_discharges = 0;
    int replica_discharges = 0;
    real search_energy_j = 0.0;
    real masked_energy_j = 0.0;
    real write_energy_j = 0.0;
    real idle_energy_j = 0.0;
    real energy_j = 0.0;

    // Power-up contents: every word differs, and none is written yet
    initial begin
        match = '0;
        for (int r = 0; r < WORDS; r++)
            word[r] = {4{4'(r)}};
        for (int i = 0; i < 3; i++)
            pair_trip_kept_ns[i] = -1.0;
        for (int i = 0; i < (PAIRS + 1) * (PAIRS + 1); i++)
            sense_kept_ns[i] = -1.0;
    end

    function automatic real between(input real volts, input real trip, input real at_trip, input real at_top);
        real share;
        share = (volts - trip) / (VDD_V - trip);
        if (share < 0.0) share = 0.0;
        if (share > 1.0) share = 1.0;
        return at_trip + (at_top - at_trip) * share;
    endfunction

    function automatic real stack_gate_point(input int point);
        case (point)
            0: return STACK_GATE_0_X;
            1: return STACK_GATE_1_X;
            2: return STACK_GATE_2_X;
            3: return STACK_GATE_3_X;
            4: return STACK_GATE_4_X;
            5: return STACK_GATE_5_X;
            6: return STACK_GATE_6_X;
            7: return STACK_GATE_7_X;
            8: return STACK_GATE_8_X;
            9: return STACK_GATE_9_X;
            default: return STACK_GATE_10_X;
        endcase
    endfunction

    function automatic real discharge_gate_point(input int point);
        case (point)
            0: return DISCHARGE_GATE_0_X;
            1: return DISCHARGE_GATE_1_X;
            2: return DISCHARGE_GATE_2_X;
            3: return DISCHARGE_GATE_3_X;
            4: return DISCHARGE_GATE_4_X;
            5: return DISCHARGE_GATE_5_X;
            6: return DISCHARGE_GATE_6_X;
            7: return DISCHARGE_GATE_7_X;
            8: return DISCHARGE_GATE_8_X;
            9: return DISCHARGE_GATE_9_X;
            default: return DISCHARGE_GATE_10_X;
        endcase
    endfunction

    // Share of the full current at a gate voltage, between the tabulated points
    function automatic real gate_share(input bit discharge, input real volts);
        real position, low_share, high_share;
        int low;
        position = volts / VDD_V * GATE_STEPS;
        if (position <= 0.0) position = 0.0;
        if (position >= GATE_STEPS) position = GATE_STEPS;
        low = int'($floor(position));
        if (low >= GATE_STEPS) low = GATE_STEPS - 1;
        low_share = discharge ? discharge_gate_point(low) : stack_gate_point(low);
        high_share = discharge ? discharge_gate_point(low + 1) : stack_gate_point(low + 1);
        return low_share + (high_share - low_share) * (position - low);
    endfunction

    // A rising edge as a linear ramp through half supply at its 50 percent time
    function automatic real ramp(input real now_ns, input real half_ns, input real ramp_s);
        real share;
        share = 0.5 + (now_ns - half_ns) / (ramp_s * NS);
        if (share < 0.0) share = 0.0;
        if (share > 1.0) share = 1.0;
        return share * VDD_V;
    endfunction

    function automatic real stack_current(input real volts);
        return between(volts, PAIR_TRIP_V, STACK_AT_TRIP_A, STACK_AT_TOP_A);
    endfunction

    function automatic real discharge_current(input real volts);
        return between(volts, SENSE_TRIP_V, DISCHARGE_AT_TRIP_A, DISCHARGE_AT_TOP_A);
    endfunction

    function automatic real keeper_current(input real volts);
        return between(volts, SENSE_TRIP_V, KEEPER_AT_TRIP_A, KEEPER_AT_TOP_A);
    endfunction

    // Integrate a pair node from vdd down to the pair inverter's trip point as its searchline rises
    function automatic real pair_trip_ns(input int stack_count, input real line_ns, input real ramp_s);
        real volts, now_ns;
        volts = VDD_V;
        now_ns = 0.0;
        while (volts > PAIR_TRIP_V) begin
            now_ns += STEP_NS;
            volts -= stack_count * stack_current(volts) * gate_share(1'b0, ramp(now_ns, line_ns, ramp_s)) / PAIR_C_F * STEP_S;
        end
        return now_ns;
    endfunction

    // Integrate a matchline from vdd down to the sense trip point as the discharge gates of its pairs rise
    function automatic real sense_ns(input int count_one, input real trip_one_ns, input int count_two, input real trip_two_ns);
        real volts, now_ns, gates;
        volts = VDD_V;
        now_ns = 0.0;
        while (volts > SENSE_TRIP_V) begin
            now_ns += STEP_NS;
            gates = 0.0;
            if (count_one > 0 && now_ns >= trip_one_ns)
                gates += count_one * gate_share(1'b1, ramp(now_ns, trip_one_ns + PAIR_INVERTER_S * NS, GATE_RAMP_S));
            if (count_two > 0 && now_ns >= trip_two_ns)
                gates += count_two * gate_share(1'b1, ramp(now_ns, trip_two_ns + PAIR_INVERTER_S * NS, GATE_RAMP_S));
            volts -= (gates * discharge_current(volts) - keeper_current(volts)) / ML_C_F * STEP_S;
            if (volts > VDD_V)
                volts = VDD_V;
        end
        return now_ns;
    endfunction

    // Kept trajectories: a pair on the searchlines with one or two conducting stacks, or the replica's far pair
    function automatic real pair_trip(input bit replica, input int stack_count);
        int index;
        index = replica ? 0 : stack_count;
        if (pair_trip_kept_ns[index] < 0.0)
            pair_trip_kept_ns[index] = replica
                ? pair_trip_ns(1, EVAL_RSL_S * NS, RSL_RAMP_S)
                : pair_trip_ns(stack_count, EVAL_SL_S * NS, SL_RAMP_S);
        return pair_trip_kept_ns[index];
    endfunction

    function automatic real row_sense(input int count_one, input int count_two);
        int index;
        index = count_one * (PAIRS + 1) + count_two;
        if (sense_kept_ns[index] < 0.0)
            sense_kept_ns[index] = sense_ns(count_one, pair_trip(1'b0, 1), count_two, pair_trip(1'b0, 2));
        return sense_kept_ns[index];
    endfunction

    function automatic real replica_sense();
        if (replica_sense_kept_ns < 0.0)
            replica_sense_kept_ns = sense_ns(1, pair_trip(1'b1, 1), 0, 0.0);
        return replica_sense_kept_ns;
    endfunction

    // Count the pairs of each row with one and with two mismatched bits. A bit mismatches where
    // the searchline on its stored value's far side is driven, and a masked bit drives neither.
    task automatic load_stacks();
        logic [15:0] differ;
        for (int r = 0; r < WORDS; r++) begin
            differ = (k1 & ~word[r]) | (k0 & word[r]);
            one_stack[r] = 0;
            two_stacks[r] = 0;
            for (int p = 0; p < PAIRS; p++)
                case (int'(differ[2 * p]) + int'(differ[2 * p + 1]))
                    1: one_stack[r]++;
                    2: two_stacks[r]++;
                    default: ;
                endcase
        end
    endtask

    // Open the latches after the replica senses, and pass each row's sense output until the rising edge
    task automatic evaluate();
        real eval_ns, now_ns, lat_ns;
        logic value;
        bit busy;

        load_stacks();
        sensed = '0;
        passing = match;
        #(CLK_EVAL_S * NS);
        eval_ns = $realtime;
        lat_ns = eval_ns + replica_sense() + LAT_S * NS;
        for (int r = 0; r < WORDS; r++) begin
            sense_at_ns[r] = (one_stack[r] + two_stacks[r] > 0) ? eval_ns + row_sense(one_stack[r], two_stacks[r]) : -1.0;
            pass_ns[r] = 0.0;
        end

        // Nothing is seen before the latches open, so wait for that or for the rising edge
        fork
            #(lat_ns - $realtime);
            @(posedge clk);
        join_any
        disable fork;

        while (clk === 1'b0) begin
            now_ns = $realtime;
            for (int r = 0; r < WORDS; r++)
                if (sense_at_ns[r] >= 0.0 && now_ns >= sense_at_ns[r])
                    sensed[r] = 1'b1;
            if (!lat && now_ns >= lat_ns) begin
                lat = 1'b1;
                lat_open_ns = now_ns;
            end
            if (lat) begin
                busy = 1'b0;
                for (int r = 0; r < WORDS; r++) begin
                    value = !sensed[r];
                    if (passing[r] != value) begin
                        passing[r] = value;
                        pass_ns[r] = now_ns + LATCH_S * NS;
                    end
                    if (match[r] != passing[r]) begin
                        busy = 1'b1;
                        if (now_ns >= pass_ns[r])
                            match[r] <= passing[r];
                    end
                    if (sense_at_ns[r] >= 0.0 && !sensed[r])
                        busy = 1'b1;
                end
                if (!busy)
                    break;
            end
            #(STEP_NS);
        end
    endtask

    // Count the events of one search and add their energy
    task automatic count_search();
        real joules;
        logic [15:0] undriven;
        int masked;
        // Icarus 13 miscounts $countones of an expression, so count a variable
        undriven = ~(k1 | k0);
        masked = $countones(undriven);
        joules = SEARCH_FIXED_J - masked * SEARCHLINE_BIT_J;
        replica_discharges++;
        for (int r = 0; r < WORDS; r++) begin
            pair_discharges += one_stack[r] + two_stacks[r];
            stack_discharges += one_stack[r] + 2 * two_stacks[r];
            joules += (one_stack[r] + two_stacks[r]) * PAIR_J;
            if (sensed[r]) begin
                matchline_discharges++;
                joules += MATCHLINE_J;
            end
        end
        if (masked > 0) begin
            masked_searches++;
            masked_bits += masked;
            masked_energy_j += joules;
        end else begin
            searches++;
            search_energy_j += joules;
        end
        energy_j += joules;
    endtask

    // Search in the low phase of a search cycle, and count the other cycles.
    // A cycle whose controls are unknown, before reset, is counted in cycles alone.
    always @(negedge clk) begin
        cycles++;
        if (sen === 1'b1) begin
            evaluate();
            count_search();
        end else if (wen === 1'b1) begin
            writes++;
            write_energy_j += WRITE_J;
            energy_j += WRITE_J;
        end else if (sen === 1'b0 && wen === 1'b0) begin
            idles++;
            idle_energy_j += IDLE_J;
            energy_j += IDLE_J;
        end
    end

    // Close the latches at the rising edge
    always @(posedge clk)
        lat = 1'b0;

    // Write the selected word as its wordline rises
    always @(negedge clk)
        if (wen === 1'b1) begin
            #(CLK_WORDLINE_S * NS);
            for (int r = 0; r < WORDS; r++)
                if (wsel[r])
                    word[r] = wdata_q;
        end

endmodule

module rufous_match (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] key,
    input  logic [15:0] mask,
    input  logic        se,
    input  logic [15:0] wdata,
    input  logic [3:0]  waddr,
    input  logic        we,
    output logic        hit,
    output logic [3:0]  addr,
    output logic [15:0] match_out
);

    logic [15:0] k1;
    logic [15:0] k0;
    logic        sen;
    logic [15:0] wdata_q;
    logic        wen;
    logic [15:0] wsel;
    logic [15:0] match;

    cam_ctrl ctrl (
        .clk, .rst_n, .key, .mask, .se, .wdata, .waddr, .we, .match,
        .k1, .k0, .sen, .wdata_q, .wen, .wsel, .hit, .addr, .match_out
    );

    rufous_match_core core (
        .clk, .k1, .k0, .sen, .wdata_q, .wen, .wsel, .match
    );

endmodule
