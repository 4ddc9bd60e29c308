// Model search delay testbench
`timescale 1ns/1ps

module rufous_match_delay_tb;

    localparam real PERIOD_NS = 10.0;
    localparam int ROW = 15;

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

    logic [15:0] stored, first_key, measured_key;
    real         fall_ns, match_fall_ns;

    rufous_match dut (.*);

    // Clock high for precharge, low for evaluate
    always #(PERIOD_NS / 2) clk = ~clk;

    // Time the measured row's latch output from the falling edge that starts evaluate
    always @(negedge clk)
        fall_ns = $realtime;
    always @(negedge dut.match[ROW])
        match_fall_ns = $realtime;

    initial begin
        if (!$value$plusargs("stored=%h", stored) || !$value$plusargs("first=%h", first_key)
                || !$value$plusargs("key=%h", measured_key)) begin
            $display("error: give +stored=, +first= and +key= in hex");
            $finish;
        end
        match_fall_ns = -1.0;

        // Reset, then write the measured row
        #(PERIOD_NS * 1.2);
        rst_n = 1'b1;
        @(negedge clk);
        we = 1'b1;
        waddr = 4'(ROW);
        wdata = stored;

        // Search the key that the row matches, then the measured key
        @(negedge clk);
        we = 1'b0;
        se = 1'b1;
        key = first_key;
        @(negedge clk);
        key = measured_key;
        @(posedge clk);
        if (dut.match[ROW] !== 1'b1) begin
            $display("error: match%0d was not high before the measured cycle", ROW);
            $finish;
        end
        match_fall_ns = -1.0;
        @(posedge clk);
        if (match_fall_ns < fall_ns || dut.match[ROW] !== 1'b0) begin
            $display("error: match%0d did not fall in the measured cycle", ROW);
            $finish;
        end
        $display("model_delay_ns = %.4f", match_fall_ns - fall_ns);
        $display("model_latch_open_ns = %.4f", dut.core.lat_open_ns - fall_ns);
        $finish;
    end

endmodule
