// cinder_lrffdt_1b: dual-threshold logically reduced D flip-flop, captures D on the rising edge of CLK
`timescale 1ns / 1ps
`celldefine
module cinder_lrffdt_1b (
    Q,
    CLK,
    D
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND
`endif
);
    output Q;
    input CLK;
    input D;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
`endif

    reg state;
    reg notifier;

    always @(posedge CLK)
        state <= D;

    // a timing violation leaves the stored value unknown
    always @(notifier)
        state <= 1'bx;

    assign Q = state;

    // specify block from Liberty
endmodule
`endcelldefine
