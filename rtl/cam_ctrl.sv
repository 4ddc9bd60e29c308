// CAM controller
`timescale 1ns/1ps

module cam_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] key,
    input  logic [15:0] mask,
    input  logic        se,
    input  logic [15:0] wdata,
    input  logic [3:0]  waddr,
    input  logic        we,
    input  logic [15:0] match,
    output logic [15:0] k1,
    output logic [15:0] k0,
    output logic        sen,
    output logic [15:0] wdata_q,
    output logic        wen,
    output logic [15:0] wsel,
    output logic        hit,
    output logic [3:0]  addr,
    output logic [15:0] match_out
);

    logic [15:0] valid;
    logic [15:0] match_q;
    logic        sen_q2;
    logic [3:0]  lowest;
    logic        any_match;
    logic        search;

    assign search = se && !we;

    // Input registers, asynchronous active-low reset
    // The searchline inputs move only for a search, so idle and write cycles leave the
    // searchline drivers still. A masked bit drives neither searchline.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            k1      <= '0;
            k0      <= '0;
            wdata_q <= '0;
            wen     <= 1'b0;
            sen     <= 1'b0;
            wsel    <= '0;
        end else begin
            if (search) begin
                k1 <= key & ~mask;
                k0 <= ~key & ~mask;
            end
            if (we)
                wdata_q <= wdata;
            wen  <= we;
            sen  <= search;
            wsel <= we ? (16'd1 << waddr) : '0;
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

    // Outputs, zero in a write or idle slot
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hit       <= 1'b0;
            addr      <= '0;
            match_out <= '0;
        end else begin
            hit       <= sen_q2 & any_match;
            addr      <= sen_q2 ? lowest : 4'd0;
            match_out <= sen_q2 ? match_q : '0;
        end
    end

endmodule
