// Allocation logic for d_cosim

`timescale 1ns / 1ps

// The shim of ngspice 45 carries at most 32 bits per port, so the outputs
// are split into two vectors that d_cosim lists one after the other.
module allocation_cosim (
    input  logic [22:0] din,
    output logic [23:0] dout_switch,
    output logic [11:0] dout_code
);

    logic [7:0] p;
    logic [7:0] n;
    logic [7:0] z;
    logic [3:0] bin;
    logic [3:0] code;
    logic [2:0] ptr;
    logic       chop;

    allocation logic_core (
        .clk     (din[22]),
        .rst_n   (din[21]),
        .freeze  (din[20]),
        .chop_en (din[19]),
        .dwa_en  (din[18]),
        .ptr_set (din[17:15]),
        .therm   (din[14:0]),
        .p       (p),
        .n       (n),
        .z       (z),
        .bin     (bin),
        .code    (code),
        .ptr     (ptr),
        .chop    (chop)
    );

    assign dout_switch = {p, n, z};
    assign dout_code   = {bin, code, ptr, chop};

endmodule
