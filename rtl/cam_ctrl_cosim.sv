// CAM controller for ngspice d_cosim
`timescale 1ns/1ps

// The Icarus shim of d_cosim carries at most 32 bits a port and hangs on a
// wider one, so each direction is split into a data word and a control word.
// Port order is kept by Icarus, and the d_cosim vectors list each port from
// its most significant bit.
module cam_ctrl_cosim (
    input  logic [31:0] din_data,
    input  logic [22:0] din_ctrl,
    output logic [31:0] dout_data,
    output logic [22:0] dout_ctrl
);

    logic        clk;
    logic        rst_n;
    logic [15:0] key;
    logic [15:0] wdata;
    logic [3:0]  waddr;
    logic        we;
    logic [15:0] match;
    logic [15:0] key_q;
    logic        sen;
    logic [15:0] wdata_q;
    logic        wen;
    logic [15:0] wsel;
    logic        hit;
    logic [3:0]  addr;

    // Unpack inputs
    assign {key, wdata} = din_data;
    assign {clk, rst_n, waddr, we, match} = din_ctrl;

    cam_ctrl controller (
        .clk     (clk),
        .rst_n   (rst_n),
        .key     (key),
        .wdata   (wdata),
        .waddr   (waddr),
        .we      (we),
        .match   (match),
        .key_q   (key_q),
        .sen     (sen),
        .wdata_q (wdata_q),
        .wen     (wen),
        .wsel    (wsel),
        .hit     (hit),
        .addr    (addr)
    );

    // Report each clock edge, so a long run shows its progress in ngspice's log
    always @(posedge clk)
        $display("cam_ctrl: rising edge at %0.1f ns", $realtime);

    // Pack outputs
    assign dout_data = {key_q, wdata_q};
    assign dout_ctrl = {sen, wen, wsel, hit, addr};

endmodule
