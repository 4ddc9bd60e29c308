// CAM controller
`timescale 1ns/1ps

module cam_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] key,
    input  logic [15:0] wdata,
    input  logic [3:0]  waddr,
    input  logic        we,
    input  logic [15:0] match,
    output logic [15:0] key_q,
    output logic        sen,
    output logic [15:0] wdata_q,
    output logic        wen,
    output logic [15:0] wsel,
    output logic        hit,
    output logic [3:0]  addr
);

    logic [15:0] valid;
    logic [15:0] match_q;
    logic        sen_q2;
    logic [3:0]  lowest;
    logic        any_match;

    // Input registers, asynchronous active-low reset
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            key_q   <= '0;
            wdata_q <= '0;
            wen     <= 1'b0;
            sen     <= 1'b0;
            wsel    <= '0;
        end else begin
            key_q   <= key;
            wdata_q <= wdata;
            wen     <= we;
            sen     <= !we;
            wsel    <= we ? (16'd1 << waddr) : '0;
        end
    end

    // Valid flags, set one edge after the write is registered
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            valid <= '0;
        else
            valid <= valid | wsel;
    end

    // Masked match and sen pipe
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            match_q <= '0;
            sen_q2  <= 1'b0;
        end else begin
            match_q <= match & valid;
            sen_q2  <= sen;
        end
    end

    // Lowest matching word
    always_comb begin
        lowest    = 4'd0;
        any_match = |match_q;
        for (int i = 15; i >= 0; i--)
            if (match_q[i])
                lowest = 4'(i);
    end

    // Hit and address, zero in a write slot
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hit  <= 1'b0;
            addr <= '0;
        end else begin
            hit  <= sen_q2 & any_match;
            addr <= sen_q2 ? lowest : 4'd0;
        end
    end

endmodule
