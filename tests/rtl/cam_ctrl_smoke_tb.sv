// CAM controller smoke testbench
`timescale 1ns/1ps

module cam_ctrl_smoke_tb;

    localparam real PERIOD = 10.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] key = '0;
    logic [15:0] wdata = '0;
    logic [3:0]  waddr = '0;
    logic        we = 1'b0;
    logic [15:0] match = '1;
    logic [15:0] key_q;
    logic        sen;
    logic [15:0] wdata_q;
    logic        wen;
    logic [15:0] wsel;
    logic        hit;
    logic [3:0]  addr;

    cam_ctrl dut (.*);

    // Icarus 13 can report a concatenation as unknown when it is not, so
    // the outputs are gathered on one vector first.
    logic [54:0] outputs;
    assign outputs = {key_q, sen, wdata_q, wen, wsel, hit, addr};

    always #(PERIOD / 2) clk = ~clk;

    // Core model: words and matchlines
    // Every word starts with its own power-up content, so an unwritten word
    // can match a key and only the valid mask keeps it from hitting.
    logic [15:0] stored [16];

    initial
        for (int i = 0; i < 16; i++)
            stored[i] = 16'hc3a0 + 16'(i);

    // Evaluate while clk is low. A write slot leaves every matchline
    // precharged, so the latches pass all ones.
    always @(negedge clk) begin
        if (wen) begin
            for (int i = 0; i < 16; i++)
                if (wsel[i])
                    stored[i] = wdata_q;
        end
        for (int i = 0; i < 16; i++)
            match[i] <= !sen || (stored[i] == key_q);
    end

    // Score
    int passed = 0;
    int failed = 0;

    task automatic check(input string what, input logic [31:0] got, input logic [31:0] want);
        if (got === want) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %t: %s: got %h, expected %h", $time, what, got, want);
        end
    endtask

    // Expected hit and address per slot, checked two edges later
    logic       expect_hit  [$];
    logic [3:0] expect_addr [$];
    string      expect_name [$];

    task automatic flush_expect();
        expect_hit.delete();
        expect_addr.delete();
        expect_name.delete();
    endtask

    // Present one slot before the next rising edge, then check that edge
    task automatic slot(input string name, input logic write, input logic [3:0] address,
                        input logic [15:0] data, input logic [15:0] search_key,
                        input logic want_hit, input logic [3:0] want_addr);
        @(negedge clk);
        we    = write;
        waddr = address;
        wdata = data;
        key   = search_key;
        @(posedge clk);
        #1;
        check({name, ": no unknown output"}, 32'($isunknown(outputs)), 0);
        check({name, ": wen"}, wen, write);
        check({name, ": sen"}, sen, !write);
        check({name, ": wsel"}, wsel, write ? 16'd1 << address : 16'd0);
        check({name, ": key_q"}, key_q, search_key);
        check({name, ": wdata_q"}, wdata_q, data);
        expect_hit.push_back(want_hit);
        expect_addr.push_back(want_addr);
        expect_name.push_back(name);
        if (expect_hit.size() > 2) begin
            string   early = expect_name.pop_front();
            logic    h = expect_hit.pop_front();
            logic [3:0] a = expect_addr.pop_front();
            check({early, ": hit"}, hit, h);
            check({early, ": addr"}, addr, a);
        end
    endtask

    task automatic write_word(input logic [3:0] address, input logic [15:0] data);
        $display("%t: write %h to word %0d", $time, data, address);
        slot($sformatf("write %0d", address), 1'b1, address, data, 16'h0000, 1'b0, 4'd0);
    endtask

    task automatic search(input logic [15:0] search_key, input logic want_hit, input logic [3:0] want_addr);
        $display("%t: search %h, expect hit %0d addr %0d", $time, search_key, want_hit, want_addr);
        slot($sformatf("search %h", search_key), 1'b0, 4'd0, 16'h0000, search_key, want_hit, want_addr);
    endtask

    // Wait for the outputs of every slot presented so far
    task automatic drain();
        repeat (2)
            search(16'hffff, 1'b0, 4'd0);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        $display("cam_ctrl smoke test");

        // Reset with the clock running
        repeat (3) @(posedge clk);
        #1;
        check("reset: hit", hit, 0);
        check("reset: addr", addr, 0);
        check("reset: sen", sen, 0);
        check("reset: wen", wen, 0);
        check("reset: wsel", wsel, 0);
        check("reset: key_q", key_q, 0);
        check("reset: wdata_q", wdata_q, 0);
        check("reset: no unknown output", 32'($isunknown(outputs)), 0);
        @(negedge clk);
        rst_n = 1'b1;

        // Unwritten words never hit
        $display("case: valid mask on power-up content");
        search(16'hc3a7, 1'b0, 4'd0);
        search(16'hc3a0, 1'b0, 4'd0);
        drain();

        // Search right after a write sees the new word, two cycles later
        $display("case: write then search, latency");
        write_word(4'd5, 16'h1234);
        search(16'h1234, 1'b1, 4'd5);
        search(16'h4321, 1'b0, 4'd0);
        search(16'h1234, 1'b1, 4'd5);

        // Write slots read hit = 0 while every latch passes a one
        $display("case: write slots after a hit");
        write_word(4'd12, 16'hbeef);
        write_word(4'd2, 16'h0f0f);
        search(16'hbeef, 1'b1, 4'd12);
        write_word(4'd7, 16'h5a5a);
        drain();

        // Lowest address wins
        $display("case: lowest-address priority");
        write_word(4'd9, 16'h7777);
        write_word(4'd3, 16'h7777);
        write_word(4'd14, 16'h7777);
        search(16'h7777, 1'b1, 4'd3);
        write_word(4'd3, 16'h0001);
        search(16'h7777, 1'b1, 4'd9);
        search(16'h0001, 1'b1, 4'd3);
        search(16'hc3a0, 1'b0, 4'd0);
        drain();

        // One-cycle reset after a search that hit
        $display("case: one-cycle reset after a hit");
        search(16'h1234, 1'b1, 4'd5);
        search(16'h1234, 1'b1, 4'd5);
        search(16'h1234, 1'b1, 4'd5);
        check("hit before reset", hit, 1);

        // Clear the pipeline while two hits are still in it
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        check("reset assert: hit", hit, 0);
        check("reset assert: addr", addr, 0);
        flush_expect();
        @(posedge clk);
        #1;
        check("reset edge: hit", hit, 0);
        @(negedge clk);
        rst_n = 1'b1;
        key = 16'h1234;
        we  = 1'b0;
        for (int i = 0; i < 2; i++) begin
            @(posedge clk);
            #1;
            check($sformatf("after reset, cycle %0d: hit", i + 1), hit, 0);
            check($sformatf("after reset, cycle %0d: addr", i + 1), addr, 0);
        end

        // Flags stay clear until rewritten
        $display("case: rewrite after reset");
        search(16'h1234, 1'b0, 4'd0);
        search(16'hbeef, 1'b0, 4'd0);
        write_word(4'd5, 16'h1234);
        search(16'h1234, 1'b1, 4'd5);
        drain();

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "cam_ctrl smoke test failed");
        $finish;
    end

    // Stop a hung run
    initial begin
        #(PERIOD * 200);
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1, "cam_ctrl smoke test timed out");
    end

endmodule
