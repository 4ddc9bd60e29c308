// CAM controller reset testbench
`timescale 1ns/1ps

module ctrl_reset_tb;

    localparam real PERIOD = 10.0;
    localparam int  CYCLES = 3000;
    localparam int  SHOWN = 20;

    logic        clk;
    logic        rst_n;
    logic [15:0] key;
    logic [15:0] mask;
    logic        se;
    logic [15:0] wdata;
    logic [3:0]  waddr;
    logic        we;
    logic [15:0] match;
    logic [15:0] k1;
    logic [15:0] k0;
    logic        sen;
    logic [15:0] wdata_q;
    logic        wen;
    logic [15:0] wsel;
    logic        hit;
    logic [3:0]  addr;
    logic [15:0] match_out;

    cam_ctrl dut (.*);

    integer seed = 1;
    int     unknown_outputs = 0;
    int     clear_errors = 0;
    int     samples = 0;
    int     resets = 0;
    bit     armed = 1'b0;
    int     after_release = 0;
    int     clear_edges = 0;
    int     searchline_clear_edges = 0;

    // Random helpers on one seeded stream
    function automatic int unsigned draw(input int unsigned range);
        draw = $unsigned($random(seed)) % range;
    endfunction

    function automatic logic [15:0] draw_word();
        draw_word = 16'($random(seed));
    endfunction

    // Each bit of a match vector is 0, 1 or unknown
    function automatic logic [15:0] draw_unknown_bits(input logic [15:0] allowed);
        logic [15:0] value;
        for (int i = 0; i < 16; i++)
            value[i] = (allowed[i] && draw(3) == 0) ? 1'bx : 1'(draw(2));
        draw_unknown_bits = value;
    endfunction

    // Count every output port that is unknown at one sample
    task automatic note_unknown(input bit unknown, input string name, input string where);
        if (unknown) begin
            unknown_outputs++;
            if (unknown_outputs <= SHOWN)
                $display("unknown output %s at %t, %s", name, $time, where);
        end
    endtask

    task automatic count_unknown(input string where);
        samples++;
        note_unknown($isunknown(k1), "k1", where);
        note_unknown($isunknown(k0), "k0", where);
        note_unknown($isunknown(sen), "sen", where);
        note_unknown($isunknown(wdata_q), "wdata_q", where);
        note_unknown($isunknown(wen), "wen", where);
        note_unknown($isunknown(wsel), "wsel", where);
        note_unknown($isunknown(hit), "hit", where);
        note_unknown($isunknown(addr), "addr", where);
        note_unknown($isunknown(match_out), "match_out", where);
    endtask

    task automatic check_clear(input string what, input logic [31:0] got);
        if (got !== 0) begin
            clear_errors++;
            if (clear_errors <= SHOWN)
                $display("not cleared: %s is %h at %t", what, got, $time);
        end
    endtask

    // Sample the outputs 1 ns after each clock edge
    always @(clk) begin
        #1;
        if (armed) begin
            count_unknown(rst_n === 1'b0 ? "reset asserted" : "running");
            if (rst_n === 1'b0) begin
                check_clear("hit in reset", hit);
                check_clear("addr in reset", addr);
                check_clear("match_out in reset", match_out);
                check_clear("sen in reset", sen);
                check_clear("wen in reset", wen);
                check_clear("k1 in reset", k1);
                check_clear("k0 in reset", k0);
            end else if (clk === 1'b1) begin
                if (clear_edges > 0) begin
                    check_clear("hit after reset", hit);
                    check_clear("addr after reset", addr);
                    check_clear("match_out after reset", match_out);
                    clear_edges--;
                end
                if (searchline_clear_edges > 0) begin
                    check_clear("k1 after reset", k1);
                    check_clear("k0 after reset", k0);
                    searchline_clear_edges--;
                end
            end
        end
    end

    // After reset the core's match vector, waddr outside a write, key and mask
    // outside a search and wdata outside a write may be unknown. An unwritten
    // word compares against its power-up content, and in a write or idle slot
    // the closed latches can still hold their power-up state. we and se set
    // sen and wen, key and mask are registered onto k1 and k0 in a search, and
    // wdata onto wdata_q in a write, so the chip must drive those known from
    // reset release. During reset every input but the clock may be unknown.
    bit [15:0] written;
    bit        slot_write;
    bit        slot_search;
    bit [3:0]  slot_address;
    bit        idle_first = 1'b0;

    // Drive the latched match vector for the slot in evaluation
    task automatic drive_match();
        if (after_release > 0)
            match = '1;
        else if (!slot_search)
            match = draw_unknown_bits('1);
        else
            match = draw_unknown_bits(~written);
        if (slot_write)
            written[slot_address] = 1'b1;
    endtask

    // Present one write, idle or search slot with known enables
    task automatic drive_slot();
        int unsigned kind = after_release > 0 ? (idle_first ? 2 : 3) : draw(6);
        bit write = kind < 2;
        bit search_enable = write ? 1'(draw(2)) : kind > 2;
        bit search = search_enable && !write;
        idle_first = 1'b0;
        we    = write;
        se    = search_enable;
        key   = (search || draw(2) == 0) ? draw_word() : 'x;
        mask  = (search || draw(2) == 0) ? (draw(2) == 0 ? draw_word() : '0) : 'x;
        wdata = (write || draw(2) == 0) ? draw_word() : 'x;
        waddr = (write || draw(2) == 0) ? 4'(draw(16)) : 4'bx;
        slot_write   = write;
        slot_search  = search;
        slot_address = waddr;
    endtask

    // Release reset with three searches whose every match bit is high, after
    // an idle slot in half the resets. Their outputs and the two in flight
    // must still read hit = 0 and match_out = 0, because reset clears the
    // valid flags, the masked match vector and the sen pipe. An idle slot
    // loads no key, so k1 and k0 must still read zero after it.
    task automatic release_reset();
        rst_n = 1'b1;
        idle_first = draw(2) == 0;
        after_release = idle_first ? 4 : 3;
        clear_edges = after_release + 2;
        searchline_clear_edges = idle_first ? 1 : 0;
        drive_slot();
    endtask

    task automatic drive_unknown_inputs();
        key   = 'x;
        mask  = 'x;
        se    = 1'bx;
        wdata = 'x;
        waddr = 'x;
        we    = 1'bx;
        match = 'x;
    endtask

    // Assert reset somewhere in the low phase, hold it over some rising edges
    // and release it at a falling edge, as the chip's reset synchroniser does
    task automatic pulse_reset(input int edges);
        #(0.5 * draw(9));
        rst_n = 1'b0;
        drive_unknown_inputs();
        written = '0;
        slot_write = 1'b0;
        resets++;
        repeat (edges) @(posedge clk);
        @(negedge clk);
        release_reset();
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        if ($value$plusargs("seed=%d", seed))
            $display("ctrl_reset: seed %0d", seed);
        $display("ctrl_reset: every input unknown, then reset with the clock still unknown");

        // Assert reset before the clock starts
        #2;
        rst_n = 1'b0;
        #3;
        clk = 1'b0;
        #(PERIOD - 3);
        armed = 1'b1;
        $display("ctrl_reset: checking outputs from %t", $time);

        // Release after four rising edges with unknown data inputs
        repeat (4) @(posedge clk);
        @(negedge clk);
        release_reset();
        $display("ctrl_reset: reset released at %t, %0d random cycles follow", $time, CYCLES);

        // Random slots with occasional resets
        for (int cycle = 1; cycle <= CYCLES; cycle++) begin
            @(negedge clk);
            drive_match();
            if (after_release > 0)
                after_release--;
            if (draw(100) == 0)
                pulse_reset(1 + draw(3));
            else
                drive_slot();
            if (cycle % 500 == 0)
                $display("ctrl_reset: cycle %0d of %0d, %0d resets, %0d unknown output samples",
                         cycle, CYCLES, resets, unknown_outputs);
        end
        repeat (3) @(posedge clk);
        #2;

        $display("ctrl_reset: %0d samples of 10 outputs, %0d mid-run resets", samples, resets);
        $display("reset_clear_errors = %0d", clear_errors);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Run the clock once it is known
    always begin
        wait (clk !== 1'bx);
        #(PERIOD / 2) clk = ~clk;
    end

    // Stop a hung run without a summary
    initial begin
        #(PERIOD * (CYCLES * 2 + 100));
        $display("ctrl_reset: timed out at %t", $time);
        $finish;
    end

endmodule
