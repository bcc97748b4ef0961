// =============================================================================
//  wake_drv.v   behavioural model of the gated wake driver
// =============================================================================

`timescale 1ps / 1ps

module wake_drv (IN, OUT, VDDL, VDDH, VSS);

    input  IN;
    output OUT;
    inout  VDDL;
    inout  VDDH;
    inout  VSS;

    // Delays from IN at VDDL/2 to OUT at VDDH/2, in ps, on the measured
    // (second) pulse of the pulse bench, schematic at tt, VDDH 1.2 V,
    // VDDL 0.9 V, 500 fF load, taken with
    //   signoff sim signoff/wake_drv.toml pulse --corner tt --schematic
    //       --samples 0 --at vdd=1.2 --at vddl=0.9 -j 1
    parameter RISE_PS = 442;
    parameter FALL_PS = 467;

    localparam SHORTER_PS = RISE_PS < FALL_PS ? RISE_PS : FALL_PS;

    wire powered = (VDDL === 1'b1) && (VDDH === 1'b1) && (VSS === 1'b0);
    wire level   = (IN === 1'b1) ? 1'b1 : (IN === 1'b0) ? 1'b0 : 1'bx;
    wire target  = powered ? level : 1'bx;
    wire rise_copy;
    wire fall_copy;
    wire unknown_copy;
    wire driven;

    // Each edge takes its delay from its own delayed copy, because Verilator
    // applies only the first delay of #(rise, fall). OUT rises with the rise
    // copy and falls with the fall copy, whichever delay is the longer, and
    // turns X after the shorter delay.
    assign #(RISE_PS)    rise_copy    = target;
    assign #(FALL_PS)    fall_copy    = target;
    assign #(SHORTER_PS) unknown_copy = target;

    assign driven = (unknown_copy === 1'bx)  ? 1'bx
                  : (RISE_PS <= FALL_PS)     ? (rise_copy | fall_copy)
                  :                            (rise_copy & fall_copy);

    // Power loss turns OUT to X at once. After power-up OUT stays X until
    // the delayed copies have followed IN.
    assign OUT = powered ? driven : 1'bx;

endmodule
