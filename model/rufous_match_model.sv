// rufous-match real-number model
`timescale 1ns/1ps

module rufous_match_core (
    input  logic        clk,
    input  logic [15:0] key_q,
    input  logic        sen,
    input  logic [15:0] wdata_q,
    input  logic        wen,
    input  logic [15:0] wsel,
    output logic [15:0] match
);

`include "rufous_match_params.svh"

    localparam int WORDS = 16;
    localparam int PAIRS = 8;
    localparam int ROWS = WORDS + 1;
    localparam int REPLICA = WORDS;
    localparam real NS = 1.0e9;
    localparam real STEP_NS = 0.002;
    localparam real STEP_S = STEP_NS / NS;

    // Stored words and the state of the last search
    logic [15:0] word [WORDS];
    real         pair_node [ROWS * PAIRS];
    real         gate_rise_ns [ROWS * PAIRS];
    int          stacks [ROWS * PAIRS];
    real         matchline [ROWS];
    logic [ROWS-1:0] sensed;
    logic        lat = 1'b0;
    real         lat_open_ns = -1.0;
    logic [WORDS-1:0] passing;
    real         pass_ns [WORDS];

    // Event counts for the energy record
    int searches = 0;
    int writes = 0;
    int cycles = 0;
    int pair_discharges = 0;
    int stack_discharges = 0;
    int matchline_discharges = 0;
    int replica_discharges = 0;

    // Power-up contents: every word differs, and none is written yet
    initial begin
        match = '0;
        for (int r = 0; r < WORDS; r++)
            word[r] = {4{4'(r)}};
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

    // Count conducting compare stacks: one a mismatched bit, and one forced at the replica's far pair
    task automatic load_stacks(input logic [15:0] key);
        logic [15:0] differ;
        for (int r = 0; r < WORDS; r++) begin
            differ = word[r] ^ key;
            for (int p = 0; p < PAIRS; p++)
                stacks[r * PAIRS + p] = int'(differ[2 * p]) + int'(differ[2 * p + 1]);
        end
        for (int p = 0; p < PAIRS; p++)
            stacks[REPLICA * PAIRS + p] = (p == PAIRS - 1) ? 1 : 0;
    endtask

    task automatic precharge_all();
        for (int i = 0; i < ROWS * PAIRS; i++) begin
            pair_node[i] = VDD_V;
            gate_rise_ns[i] = -1.0;
        end
        for (int r = 0; r < ROWS; r++)
            matchline[r] = VDD_V;
        sensed = '0;
        passing = match;
        for (int r = 0; r < WORDS; r++)
            pass_ns[r] = 0.0;
    endtask

    // Step the pair nodes and matchlines of one evaluate until the latch closes
    task automatic evaluate(input logic [15:0] key);
        real eval_ns, now_ns, lat_ns, line_ns, line_ramp_s, line_volts, volts, gates;
        int index;
        bit busy;

        load_stacks(key);
        precharge_all();
        lat_ns = -1.0;
        #(CLK_EVAL_S * NS);
        eval_ns = $realtime;

        forever begin
            #(STEP_NS);
            if (clk !== 1'b0)
                break;
            now_ns = $realtime;
            busy = 1'b0;

            // Discharge each pair node through its conducting stacks as their searchline rises
            for (int r = 0; r < ROWS; r++) begin
                line_ns = eval_ns + ((r == REPLICA) ? EVAL_RSL_S : EVAL_SL_S) * NS;
                line_ramp_s = (r == REPLICA) ? RSL_RAMP_S : SL_RAMP_S;
                line_volts = ramp(now_ns, line_ns, line_ramp_s);
                for (int p = 0; p < PAIRS; p++) begin
                    index = r * PAIRS + p;
                    if (stacks[index] > 0 && gate_rise_ns[index] < 0.0) begin
                        busy = 1'b1;
                        volts = pair_node[index];
                        pair_node[index] = volts - stacks[index] * stack_current(volts) * gate_share(1'b0, line_volts)
                                           / PAIR_C_F * STEP_S;
                        if (pair_node[index] <= PAIR_TRIP_V)
                            gate_rise_ns[index] = now_ns + PAIR_INVERTER_S * NS;
                    end
                end
            end

            // Discharge each matchline through its rising discharge gates against the keeper
            for (int r = 0; r < ROWS; r++) begin
                if (!sensed[r]) begin
                    gates = 0.0;
                    for (int p = 0; p < PAIRS; p++) begin
                        index = r * PAIRS + p;
                        if (stacks[index] > 0)
                            busy = 1'b1;
                        if (gate_rise_ns[index] >= 0.0)
                            gates += gate_share(1'b1, ramp(now_ns, gate_rise_ns[index], GATE_RAMP_S));
                    end
                    if (gates > 0.0) begin
                        volts = matchline[r];
                        volts = volts - (gates * discharge_current(volts) - keeper_current(volts)) / ML_C_F * STEP_S;
                        if (volts > VDD_V)
                            volts = VDD_V;
                        matchline[r] = volts;
                        if (volts <= SENSE_TRIP_V)
                            sensed[r] = 1'b1;
                    end
                end
            end

            // Open the latches once the replica has sensed
            if (sensed[REPLICA] && lat_ns < 0.0)
                lat_ns = now_ns + LAT_S * NS;
            if (!lat && lat_ns >= 0.0 && now_ns >= lat_ns) begin
                lat = 1'b1;
                lat_open_ns = now_ns;
            end

            // Pass each row's sense output through its open latch
            if (lat) begin
                for (int r = 0; r < WORDS; r++) begin
                    if (passing[r] != !sensed[r]) begin
                        passing[r] = !sensed[r];
                        pass_ns[r] = now_ns + LATCH_S * NS;
                    end
                    if (match[r] != passing[r]) begin
                        busy = 1'b1;
                        if (now_ns >= pass_ns[r])
                            match[r] <= passing[r];
                    end
                end
            end else
                busy = 1'b1;

            if (!busy)
                break;
        end
    endtask

    // Count the events of one search for the energy record
    task automatic count_search();
        searches++;
        for (int r = 0; r < WORDS; r++) begin
            for (int p = 0; p < PAIRS; p++)
                if (stacks[r * PAIRS + p] > 0) begin
                    pair_discharges++;
                    stack_discharges += stacks[r * PAIRS + p];
                end
            if (sensed[r])
                matchline_discharges++;
        end
        if (sensed[REPLICA])
            replica_discharges++;
    endtask

    // Search in the low phase of a search cycle
    always @(negedge clk) begin
        cycles++;
        if (sen === 1'b1) begin
            evaluate(key_q);
            count_search();
        end
    end

    // Close the latches at the rising edge
    always @(posedge clk)
        lat = 1'b0;

    // Write the selected word as its wordline rises
    always @(negedge clk)
        if (wen === 1'b1) begin
            #(CLK_WORDLINE_S * NS);
            writes++;
            for (int r = 0; r < WORDS; r++)
                if (wsel[r])
                    word[r] = wdata_q;
        end

endmodule

module rufous_match (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] key,
    input  logic [15:0] wdata,
    input  logic [3:0]  waddr,
    input  logic        we,
    output logic        hit,
    output logic [3:0]  addr
);

    logic [15:0] key_q;
    logic        sen;
    logic [15:0] wdata_q;
    logic        wen;
    logic [15:0] wsel;
    logic [15:0] match;

    cam_ctrl ctrl (
        .clk, .rst_n, .key, .wdata, .waddr, .we, .match,
        .key_q, .sen, .wdata_q, .wen, .wsel, .hit, .addr
    );

    rufous_match_core core (
        .clk, .key_q, .sen, .wdata_q, .wen, .wsel, .match
    );

endmodule
