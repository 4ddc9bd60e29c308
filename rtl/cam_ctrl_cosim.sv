// CAM controller for ngspice d_cosim
`timescale 1ns/1ps

// The Icarus shim of d_cosim carries at most 32 bits a port and hangs on a
// wider one, so each direction is split into words of 32 bits or fewer.
// Port order is kept by Icarus, and the d_cosim vectors list each port from
// its most significant bit.
module cam_ctrl_cosim (
    input  logic [31:0] din_key,
    input  logic [31:0] din_data,
    input  logic [7:0]  din_ctrl,
    output logic [31:0] dout_key,
    output logic [31:0] dout_data,
    output logic [22:0] dout_ctrl
);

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

    // Unpack inputs
    assign {key, mask} = din_key;
    assign {wdata, match} = din_data;
    assign {clk, rst_n, waddr, we, se} = din_ctrl;

    cam_ctrl controller (
        .clk       (clk),
        .rst_n     (rst_n),
        .key       (key),
        .mask      (mask),
        .se        (se),
        .wdata     (wdata),
        .waddr     (waddr),
        .we        (we),
        .match     (match),
        .k1        (k1),
        .k0        (k0),
        .sen       (sen),
        .wdata_q   (wdata_q),
        .wen       (wen),
        .wsel      (wsel),
        .hit       (hit),
        .addr      (addr),
        .match_out (match_out)
    );

    // Report each clock edge, so a long run shows its progress in ngspice's log
    always @(posedge clk)
        $display("cam_ctrl: rising edge at %0.1f ns", $realtime);

    // Pack outputs
    assign dout_key = {k1, k0};
    assign dout_data = {wdata_q, match_out};
    assign dout_ctrl = {sen, wen, wsel, hit, addr};

endmodule
