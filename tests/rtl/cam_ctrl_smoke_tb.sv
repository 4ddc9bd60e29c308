// CAM controller smoke testbench
`timescale 1ns/1ps

module cam_ctrl_smoke_tb;

    localparam real PERIOD = 10.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] key = '0;
    logic [15:0] mask = '0;
    logic        se = 1'b0;
    logic [15:0] wdata = '0;
    logic [3:0]  waddr = '0;
    logic        we = 1'b0;
    logic [15:0] match = '1;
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

    // Icarus 13 can report a concatenation as unknown when it is not, so
    // the outputs are gathered on one vector first.
    logic [102:0] outputs;
    assign outputs = {k1, k0, sen, wdata_q, wen, wsel, hit, addr, match_out};

    always #(PERIOD / 2) clk = ~clk;

    // Core model: words and matchlines
    // Every word starts with its own power-up content, so an unwritten word
    // can match a key and only the valid mask keeps it from hitting. A bit
    // misses where the searchline on the far side of its stored value is
    // driven, so a masked bit, with neither searchline driven, never misses.
    logic [15:0] stored [16];

    initial
        for (int i = 0; i < 16; i++)
            stored[i] = 16'hc3a0 + 16'(i);

    // Evaluate while clk is low. Write and idle slots leave every matchline
    // precharged, so the latches pass all ones.
    always @(negedge clk) begin
        if (wen) begin
            for (int i = 0; i < 16; i++)
                if (wsel[i])
                    stored[i] = wdata_q;
        end
        for (int i = 0; i < 16; i++)
            match[i] <= !sen || ((k1 & ~stored[i]) | (k0 & stored[i])) == 16'h0000;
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

    // Check k1 and k0 bit by bit. A masked bit must drive neither searchline.
    task automatic check_searchlines(input string name, input logic [15:0] search_key,
                                     input logic [15:0] search_mask);
        int wrong = 0;
        for (int i = 0; i < 16; i++)
            if (search_mask[i] ? (k1[i] !== 1'b0 || k0[i] !== 1'b0)
                               : (k1[i] !== search_key[i] || k0[i] !== !search_key[i]))
                wrong++;
        check({name, ": k1 and k0 bits wrong"}, wrong, 0);
    endtask

    // Expected outputs per slot, checked two edges later
    logic        expect_hit   [$];
    logic [3:0]  expect_addr  [$];
    logic [15:0] expect_match [$];
    string       expect_name  [$];

    task automatic flush_expect();
        expect_hit.delete();
        expect_addr.delete();
        expect_match.delete();
        expect_name.delete();
    endtask

    // Searchline and data registers as they must stand after each edge
    logic [15:0] held_k1 = '0;
    logic [15:0] held_k0 = '0;
    logic [15:0] held_wdata = '0;

    // Present one slot before the next rising edge, then check that edge
    task automatic slot(input string name, input logic write, input logic search_enable,
                        input logic [3:0] address, input logic [15:0] data,
                        input logic [15:0] search_key, input logic [15:0] search_mask,
                        input logic want_hit, input logic [3:0] want_addr,
                        input logic [15:0] want_match);
        logic searching = search_enable && !write;
        @(negedge clk);
        we    = write;
        se    = search_enable;
        waddr = address;
        wdata = data;
        key   = search_key;
        mask  = search_mask;
        @(posedge clk);
        #1;

        // Registers of this slot
        if (searching) begin
            held_k1 = search_key & ~search_mask;
            held_k0 = ~search_key & ~search_mask;
            check_searchlines(name, search_key, search_mask);
        end
        if (write)
            held_wdata = data;
        check({name, ": no unknown output"}, 32'($isunknown(outputs)), 0);
        check({name, ": wen"}, wen, write);
        check({name, ": sen"}, sen, searching);
        check({name, ": wsel"}, wsel, write ? 16'd1 << address : 16'd0);
        check({name, ": k1"}, k1, held_k1);
        check({name, ": k0"}, k0, held_k0);
        check({name, ": wdata_q"}, wdata_q, held_wdata);

        // Outputs of the slot two edges before
        expect_hit.push_back(want_hit);
        expect_addr.push_back(want_addr);
        expect_match.push_back(want_match);
        expect_name.push_back(name);
        if (expect_hit.size() > 2) begin
            string       early = expect_name.pop_front();
            logic        h = expect_hit.pop_front();
            logic [3:0]  a = expect_addr.pop_front();
            logic [15:0] m = expect_match.pop_front();
            check({early, ": hit"}, hit, h);
            check({early, ": addr"}, addr, a);
            check({early, ": match_out"}, match_out, m);
        end
    endtask

    task automatic write_word(input logic [3:0] address, input logic [15:0] data);
        $display("%t: write %h to word %0d", $time, data, address);
        slot($sformatf("write %0d", address), 1'b1, 1'b0, address, data, 16'h0000, 16'h0000,
             1'b0, 4'd0, 16'h0000);
    endtask

    // A write with se high is still a write, and its key must not reach k1 and k0
    task automatic write_searching(input logic [3:0] address, input logic [15:0] data,
                                   input logic [15:0] search_key);
        $display("%t: write %h to word %0d with se high and key %h", $time, data, address, search_key);
        slot($sformatf("write %0d with se", address), 1'b1, 1'b1, address, data, search_key, 16'h0000,
             1'b0, 4'd0, 16'h0000);
    endtask

    task automatic idle(input logic [15:0] search_key, input logic [15:0] search_mask);
        $display("%t: idle, key %h mask %h", $time, search_key, search_mask);
        slot("idle", 1'b0, 1'b0, 4'd0, 16'h0000, search_key, search_mask, 1'b0, 4'd0, 16'h0000);
    endtask

    task automatic masked_search(input logic [15:0] search_key, input logic [15:0] search_mask,
                                 input logic want_hit, input logic [3:0] want_addr,
                                 input logic [15:0] want_match);
        $display("%t: search %h mask %h, expect hit %0d addr %0d match_out %h", $time, search_key,
                 search_mask, want_hit, want_addr, want_match);
        slot($sformatf("search %h mask %h", search_key, search_mask), 1'b0, 1'b1, 4'd0, 16'h0000,
             search_key, search_mask, want_hit, want_addr, want_match);
    endtask

    task automatic search(input logic [15:0] search_key, input logic want_hit, input logic [3:0] want_addr,
                          input logic [15:0] want_match);
        masked_search(search_key, 16'h0000, want_hit, want_addr, want_match);
    endtask

    // Wait for the outputs of every slot presented so far
    task automatic drain();
        repeat (2)
            search(16'hffff, 1'b0, 4'd0, 16'h0000);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        $display("cam_ctrl smoke test");

        // Reset with the clock running
        repeat (3) @(posedge clk);
        #1;
        check("reset: hit", hit, 0);
        check("reset: addr", addr, 0);
        check("reset: match_out", match_out, 0);
        check("reset: sen", sen, 0);
        check("reset: wen", wen, 0);
        check("reset: wsel", wsel, 0);
        check("reset: k1", k1, 0);
        check("reset: k0", k0, 0);
        check("reset: wdata_q", wdata_q, 0);
        check("reset: no unknown output", 32'($isunknown(outputs)), 0);
        @(negedge clk);
        rst_n = 1'b1;

        // Idle before the first search leaves k1 and k0 cleared
        $display("case: idle after reset");
        idle(16'hc3a7, 16'h00f0);
        idle(16'h5a5a, 16'h0000);

        // Unwritten words never hit
        $display("case: valid mask on power-up content");
        search(16'hc3a7, 1'b0, 4'd0, 16'h0000);
        search(16'hc3a0, 1'b0, 4'd0, 16'h0000);
        drain();

        // Search right after a write sees the new word, two cycles later
        $display("case: write then search, latency");
        write_word(4'd5, 16'h1234);
        search(16'h1234, 1'b1, 4'd5, 16'h0020);
        search(16'h4321, 1'b0, 4'd0, 16'h0000);
        search(16'h1234, 1'b1, 4'd5, 16'h0020);

        // Write slots read hit = 0 while every latch passes a one
        $display("case: write slots after a hit");
        write_word(4'd12, 16'hbeef);
        write_word(4'd2, 16'h0f0f);
        search(16'hbeef, 1'b1, 4'd12, 16'h1000);
        write_word(4'd7, 16'h5a5a);
        drain();

        // Lowest address wins, and match_out shows every matching word
        $display("case: lowest-address priority");
        write_word(4'd9, 16'h7777);
        write_word(4'd3, 16'h7777);
        write_word(4'd14, 16'h7777);
        search(16'h7777, 1'b1, 4'd3, 16'h4208);
        write_word(4'd3, 16'h0001);
        search(16'h7777, 1'b1, 4'd9, 16'h4200);
        search(16'h0001, 1'b1, 4'd3, 16'h0008);
        search(16'hc3a0, 1'b0, 4'd0, 16'h0000);
        drain();

        // Searchline encoding, with every masked bit off on both lines
        $display("case: searchline encoding");
        masked_search(16'hffff, 16'h00ff, 1'b0, 4'd0, 16'h0000);
        check("ones under a low mask: k1", k1, 16'hff00);
        check("ones under a low mask: k0", k0, 16'h0000);
        masked_search(16'h0000, 16'h00ff, 1'b1, 4'd3, 16'h0008);
        check("zeros under a low mask: k1", k1, 16'h0000);
        check("zeros under a low mask: k0", k0, 16'hff00);
        masked_search(16'h1234, 16'hffff, 1'b1, 4'd2, 16'h52ac);
        check("full mask: k1", k1, 16'h0000);
        check("full mask: k0", k0, 16'h0000);
        search(16'h1234, 1'b1, 4'd5, 16'h0020);
        check("no mask: k1", k1, 16'h1234);
        check("no mask: k0", k0, 16'hedcb);
        drain();

        // Masked searches: a hit only through the mask, a miss outside it
        $display("case: masked searches");
        masked_search(16'h123f, 16'h000f, 1'b1, 4'd5, 16'h0020);
        masked_search(16'h7770, 16'h000f, 1'b1, 4'd9, 16'h4200);
        masked_search(16'h5234, 16'h000f, 1'b0, 4'd0, 16'h0000);
        masked_search(16'h0e0e, 16'h0f00, 1'b0, 4'd0, 16'h0000);
        masked_search(16'h0000, 16'hfffe, 1'b1, 4'd5, 16'h00a0);
        drain();

        // Idle and write slots hold k1 and k0, and read zero after a hit
        $display("case: idle and write slots hold the searchline inputs");
        masked_search(16'h7777, 16'h0f00, 1'b1, 4'd9, 16'h4200);
        idle(16'h0000, 16'hffff);
        check("idle after a search: k1", k1, 16'h7077);
        check("idle after a search: k0", k0, 16'h8088);
        write_word(4'd0, 16'h0ff0);
        check("write after an idle: k1", k1, 16'h7077);
        check("write after an idle: k0", k0, 16'h8088);
        write_searching(4'd1, 16'h3c3c, 16'hffff);
        check("write with se: k1", k1, 16'h7077);
        check("write with se: k0", k0, 16'h8088);
        check("write with se: wdata_q", wdata_q, 16'h3c3c);
        idle(16'h3c3c, 16'h0000);
        search(16'h3c3c, 1'b1, 4'd1, 16'h0002);
        search(16'h0ff0, 1'b1, 4'd0, 16'h0001);
        idle(16'h0ff0, 16'h0000);
        idle(16'h0ff0, 16'h0000);
        search(16'h5a5a, 1'b1, 4'd7, 16'h0080);
        drain();

        // Full mask: the lowest valid word, never an unwritten one
        $display("case: full mask");
        masked_search(16'hc3a4, 16'hffff, 1'b1, 4'd0, 16'h52af);

        // One-cycle reset after a search that hit
        $display("case: one-cycle reset after a hit");
        search(16'h1234, 1'b1, 4'd5, 16'h0020);
        search(16'h1234, 1'b1, 4'd5, 16'h0020);
        search(16'h1234, 1'b1, 4'd5, 16'h0020);
        check("hit before reset", hit, 1);
        check("match_out before reset", match_out, 16'h0020);

        // Clear the pipeline while two hits are still in it
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        check("reset assert: hit", hit, 0);
        check("reset assert: addr", addr, 0);
        check("reset assert: match_out", match_out, 0);
        check("reset assert: k1", k1, 0);
        check("reset assert: k0", k0, 0);
        held_k1 = '0;
        held_k0 = '0;
        held_wdata = '0;
        flush_expect();
        @(posedge clk);
        #1;
        check("reset edge: hit", hit, 0);
        check("reset edge: match_out", match_out, 0);
        @(negedge clk);
        rst_n = 1'b1;
        key  = 16'h1234;
        mask = 16'h0000;
        se   = 1'b1;
        we   = 1'b0;
        for (int i = 0; i < 2; i++) begin
            @(posedge clk);
            #1;
            check($sformatf("after reset, cycle %0d: hit", i + 1), hit, 0);
            check($sformatf("after reset, cycle %0d: addr", i + 1), addr, 0);
            check($sformatf("after reset, cycle %0d: match_out", i + 1), match_out, 0);
        end
        held_k1 = 16'h1234;
        held_k0 = 16'hedcb;

        // Flags stay clear until rewritten
        $display("case: rewrite after reset");
        search(16'h1234, 1'b0, 4'd0, 16'h0000);
        search(16'hbeef, 1'b0, 4'd0, 16'h0000);
        masked_search(16'h0000, 16'hffff, 1'b0, 4'd0, 16'h0000);
        write_word(4'd5, 16'h1234);
        search(16'h1234, 1'b1, 4'd5, 16'h0020);
        masked_search(16'h0000, 16'hffff, 1'b1, 4'd5, 16'h0020);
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
