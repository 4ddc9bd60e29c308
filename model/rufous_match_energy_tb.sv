// Model energy testbench
`timescale 1ns/1ps

module rufous_match_energy_tb;

    localparam real PERIOD_NS = 10.0;
    localparam int WORDS = 16;
    localparam int LATENCY = 3;  // key to output, in falling edges
    localparam logic [15:0] HALF_MASK = 16'h00FF;

    logic        clk = 1'b1;
    logic        rst_n = 1'b0;
    logic [15:0] key = '0;
    logic [15:0] mask = '0;
    logic        se = 1'b0;
    logic [15:0] wdata = '0;
    logic [3:0]  waddr = '0;
    logic        we = 1'b0;
    logic        hit;
    logic [3:0]  addr;
    logic [15:0] match_out;

    logic [15:0] stored [WORDS];
    logic        expect_hit [$];
    logic [3:0]  expect_addr [$];
    logic [15:0] expect_match [$];
    bit          expect_random [$];
    real         expect_ns [$];
    int          seed = 31;
    int          searches = 10000;
    int          masked = 2000;
    int          idle = 200;
    int          wrong = 0;
    int          mode_wrong = 0;
    int          checked = 0;
    int          mode_checked = 0;
    int          random_keys = 0;

    rufous_match dut (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    // Expected slot of a search: every stored word equal to the key outside the mask, and the lowest
    task automatic push_search(input logic [15:0] word, input logic [15:0] care, input bit random_search);
        logic [15:0] vector;
        vector = '0;
        for (int r = 0; r < WORDS; r++)
            vector[r] = ((stored[r] ^ word) & ~care) == '0;
        push_slot(vector, random_search);
    endtask

    task automatic push_slot(input logic [15:0] vector, input bit random_search);
        logic [3:0] lowest;
        lowest = '0;
        for (int r = WORDS - 1; r >= 0; r--)
            if (vector[r])
                lowest = 4'(r);
        expect_hit.push_back(vector != '0);
        expect_addr.push_back(lowest);
        expect_match.push_back(vector);
        expect_random.push_back(random_search);
        expect_ns.push_back($realtime + LATENCY * PERIOD_NS);
    endtask

    // Compare each output slot half a cycle after it leaves the controller
    always @(negedge clk)
        while (expect_ns.size() > 0 && expect_ns[0] <= $realtime + PERIOD_NS / 4) begin
            if (expect_random[0]) begin
                checked++;
                if (hit !== expect_hit[0] || (expect_hit[0] && addr !== expect_addr[0]))
                    wrong++;
            end else begin
                mode_checked++;
                if (hit !== expect_hit[0] || addr !== expect_addr[0] || match_out !== expect_match[0])
                    mode_wrong++;
            end
            void'(expect_hit.pop_front());
            void'(expect_addr.pop_front());
            void'(expect_match.pop_front());
            void'(expect_random.pop_front());
            void'(expect_ns.pop_front());
        end

    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("searches=%d", searches));
        void'($value$plusargs("masked=%d", masked));
        void'($value$plusargs("idle=%d", idle));

        // Reset, then write a distinct random word at every address
        #(PERIOD_NS * 1.2);
        rst_n = 1'b1;
        for (int r = 0; r < WORDS; r++) begin
            logic unique_word;
            do begin
                stored[r] = 16'($random(seed));
                unique_word = 1'b1;
                for (int other = 0; other < r; other++)
                    if (stored[other] == stored[r])
                        unique_word = 1'b0;
            end while (!unique_word);
            @(negedge clk);
            we = 1'b1;
            waddr = 4'(r);
            wdata = stored[r];
        end

        // Unmasked searches: three in four random keys, one in four a stored word
        @(negedge clk);
        we = 1'b0;
        se = 1'b1;
        for (int n = 0; n < searches; n++) begin
            if (($random(seed) & 3) != 0) begin
                key = 16'($random(seed));
                random_keys++;
            end else
                key = stored[($random(seed) & 32'h7fffffff) % WORDS];
            push_search(key, '0, 1'b1);
            @(negedge clk);
        end

        // Searches with half the bits masked, one in four a stored word with its masked bits changed
        mask = HALF_MASK;
        for (int n = 0; n < masked; n++) begin
            if (($random(seed) & 3) != 0)
                key = 16'($random(seed));
            else
                key = stored[($random(seed) & 32'h7fffffff) % WORDS] ^ (16'($random(seed)) & HALF_MASK);
            push_search(key, HALF_MASK, 1'b0);
            @(negedge clk);
        end

        // Idle cycles, whose slots read zero
        se = 1'b0;
        mask = '0;
        for (int n = 0; n < idle; n++) begin
            push_slot('0, 1'b0);
            @(negedge clk);
        end

        // Let the last slots leave the pipeline
        repeat (LATENCY + 2) @(negedge clk);
        $display("model_searches = %0d", dut.core.searches);
        $display("model_random_keys = %0d", random_keys);
        $display("model_wrong_outputs = %0d", wrong + (searches - checked));
        $display("model_energy_pj = %.5f", dut.core.search_energy_j / dut.core.searches * 1.0e12);
        $display("model_power_mw = %.5f", dut.core.search_energy_j / dut.core.searches / (PERIOD_NS * 1.0e-9) * 1.0e3);
        $display("model_masked_searches = %0d", dut.core.masked_searches);
        $display("model_masked_bits = %.3f", real'(dut.core.masked_bits) / dut.core.masked_searches);
        $display("model_masked_search_energy_pj = %.5f", dut.core.masked_energy_j / dut.core.masked_searches * 1.0e12);
        $display("model_idle_cycles = %0d", dut.core.idles);
        $display("model_idle_energy_pj = %.5f", dut.core.idle_energy_j / dut.core.idles * 1.0e12);
        $display("model_idle_power_mw = %.6f", dut.core.idle_energy_j / dut.core.idles / (PERIOD_NS * 1.0e-9) * 1.0e3);
        $display("model_writes = %0d", dut.core.writes);
        $display("model_write_energy_pj = %.5f", dut.core.write_energy_j / dut.core.writes * 1.0e12);
        $display("model_mode_wrong_outputs = %0d", mode_wrong + (masked + idle - mode_checked));
        $finish;
    end

endmodule
