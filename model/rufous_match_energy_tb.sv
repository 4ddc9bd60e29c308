// Model random search energy testbench
`timescale 1ns/1ps

module rufous_match_energy_tb;

    localparam real PERIOD_NS = 10.0;
    localparam int WORDS = 16;
    localparam int LATENCY = 3;  // key to output, in falling edges

    logic        clk = 1'b1;
    logic        rst_n = 1'b0;
    logic [15:0] key = '0;
    logic [15:0] wdata = '0;
    logic [3:0]  waddr = '0;
    logic        we = 1'b0;
    logic        hit;
    logic [3:0]  addr;

    logic [15:0] stored [WORDS];
    logic        expect_hit [$];
    logic [3:0]  expect_addr [$];
    real         expect_ns [$];
    int          seed = 31;
    int          searches = 10000;
    int          wrong = 0;
    int          checked = 0;
    int          random_keys = 0;
    real         start_j;
    int          start_searches;

    rufous_match dut (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    // Expected output of a search: the lowest stored word equal to the key
    task automatic push_expected(input logic [15:0] word);
        logic found;
        logic [3:0] lowest;
        found = 1'b0;
        lowest = '0;
        for (int r = WORDS - 1; r >= 0; r--)
            if (stored[r] == word) begin
                found = 1'b1;
                lowest = 4'(r);
            end
        expect_hit.push_back(found);
        expect_addr.push_back(lowest);
        expect_ns.push_back($realtime + LATENCY * PERIOD_NS);
    endtask

    // Compare each output slot half a cycle after it leaves the controller
    always @(negedge clk)
        while (expect_ns.size() > 0 && expect_ns[0] <= $realtime + PERIOD_NS / 4) begin
            checked++;
            if (hit !== expect_hit[0] || (expect_hit[0] && addr !== expect_addr[0]))
                wrong++;
            void'(expect_hit.pop_front());
            void'(expect_addr.pop_front());
            void'(expect_ns.pop_front());
        end

    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("searches=%d", searches));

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

        // Searches: three in four random keys, one in four a stored word
        @(negedge clk);
        we = 1'b0;
        start_j = dut.core.energy_j;
        start_searches = dut.core.searches;
        for (int n = 0; n < searches; n++) begin
            if (($random(seed) & 3) != 0) begin
                key = 16'($random(seed));
                random_keys++;
            end else
                key = stored[($random(seed) & 32'h7fffffff) % WORDS];
            push_expected(key);
            @(negedge clk);
        end

        // Let the last searches leave the pipeline
        repeat (LATENCY + 2) @(negedge clk);
        $display("model_searches = %0d", dut.core.searches - start_searches);
        $display("model_random_keys = %0d", random_keys);
        $display("model_wrong_outputs = %0d", wrong + (searches - checked));
        $display("model_energy_pj = %.5f", (dut.core.energy_j - start_j) / (dut.core.searches - start_searches) * 1.0e12);
        $display("model_power_mw = %.5f", (dut.core.energy_j - start_j) / (dut.core.searches - start_searches) / (PERIOD_NS * 1.0e-9) * 1.0e3);
        $finish;
    end

endmodule
