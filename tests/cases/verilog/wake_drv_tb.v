// =============================================================================
//  wake_drv_tb.v   pulse-bench stimulus for the wake_drv model
// =============================================================================

`timescale 1ps / 100fs

module wake_drv_tb;

    // -------------------------------------------------------------------------
    //  Stimulus and supplies
    // -------------------------------------------------------------------------

    // Pulse bench timing in ps, with the width between the 50 % points
    parameter T_ON    = 1000;
    parameter SPACING = 10000;
    parameter T_STOP  = 19000;
    parameter WIDTH   = 2000;
    parameter TIN     = 200;
    parameter PULSES  = 2;

    // Levels, each "0", "1", "x" or "z", with the supply levels applied from
    // LOSS_AT (ps) on and the supplies up before
    parameter VDDL_LEVEL = "1";
    parameter VDDH_LEVEL = "1";
    parameter VSS_LEVEL  = "0";
    parameter HIGH_LEVEL = "1";
    parameter LOSS_AT    = 0;

    function level_of;
        input [7:0] name;
        case (name)
            "0":     level_of = 1'b0;
            "1":     level_of = 1'b1;
            "x":     level_of = 1'bx;
            default: level_of = 1'bz;
        endcase
    endfunction

    function named;
        input [7:0] name;
        named = name == "0" || name == "1" || name == "x" || name == "z";
    endfunction

    reg  in;
    reg  lost;
    wire out;
    wire vddl = lost ? level_of(VDDL_LEVEL) : 1'b1;
    wire vddh = lost ? level_of(VDDH_LEVEL) : 1'b1;
    wire vss  = lost ? level_of(VSS_LEVEL)  : 1'b0;

    wake_drv dut (.IN(in), .OUT(out), .VDDL(vddl), .VDDH(vddh), .VSS(vss));

`ifdef RISE_PS
    defparam dut.RISE_PS = `RISE_PS;
`endif
`ifdef FALL_PS
    defparam dut.FALL_PS = `FALL_PS;
`endif

    // -------------------------------------------------------------------------
    //  Reference
    // -------------------------------------------------------------------------

    localparam POWERED = VDDL_LEVEL == "1" && VDDH_LEVEL == "1" && VSS_LEVEL == "0";

    integer rise;
    integer fall;
    integer shorter;
    reg     expected;

    // A transport-delayed copy of IN, which agrees with the model's inertial
    // delay as long as every pulse is longer than both delays.
    task drive;
        input value;
        begin
            in = value;
            case (value)
                1'b1:    expected <= #(rise) 1'b1;
                1'b0:    expected <= #(fall) 1'b0;
                default: expected <= #(shorter) 1'bx;
            endcase
        end
    endtask

    wire reference = (lost && !POWERED) ? 1'bx : expected;

    // -------------------------------------------------------------------------
    //  Pulses
    // -------------------------------------------------------------------------

    integer pulse;
    real    start;

    initial begin : stimulus
        rise     = dut.RISE_PS;
        fall     = dut.FALL_PS;
        shorter  = rise < fall ? rise : fall;
        expected = 1'bx;
        lost     = LOSS_AT <= 0;
        $display("delays rise %0d fall %0d", rise, fall);

        drive(1'b0);
        for (pulse = 0; pulse < PULSES; pulse = pulse + 1) begin
            start = T_ON + TIN / 2.0 + pulse * SPACING;
            #(start - $realtime) drive(level_of(HIGH_LEVEL));
            #(WIDTH) drive(1'b0);
        end
    end

    initial
        if (LOSS_AT > 0)
            #(LOSS_AT) lost = 1'b1;

    // -------------------------------------------------------------------------
    //  Trace and check
    // -------------------------------------------------------------------------

    always @(in)
        if ($realtime > 0 && $realtime <= T_STOP)
            $display("in %0.1f %b", $realtime, in);

    always @(out)
        if ($realtime > 0 && $realtime <= T_STOP)
            $display("out %0.1f %b", $realtime, out);

    // Samples fall half-way between whole picoseconds, where the model and
    // the reference have both settled.
    integer step;
    integer mismatches;
    reg     levels_named;

    initial begin : check
        mismatches   = 0;
        levels_named = named(VDDL_LEVEL) && named(VDDH_LEVEL) && named(VSS_LEVEL) && named(HIGH_LEVEL);
        if (!levels_named)
            $display("error: a level is not \"0\", \"1\", \"x\" or \"z\"");
        #0.5 $display("start in %b", in);
        $display("start out %b", out);
        for (step = 0; step < T_STOP; step = step + 1) begin
            if (out !== reference) begin
                if (mismatches < 10)
                    $display("mismatch at %0.1f ps: out %b, expected %b", $realtime, out, reference);
                mismatches = mismatches + 1;
            end
            #1;
        end
        $display("checked %0d ps, %0d mismatches", T_STOP, mismatches);
        if (mismatches == 0 && levels_named)
            $display("PASS");
        else
            $display("FAIL");
    end

endmodule
