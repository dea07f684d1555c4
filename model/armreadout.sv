`timescale 1ns / 1fs

module armreadout #(
    parameter real gain = 4.0,
    parameter real tau_ns = 70.0,
    parameter real offset_mv = 0.0,
    parameter real slew_v_per_us = 20.0,
    parameter real step_ns = 0.5
) (
    input real col,
    input real vref,
    input logic reset,
    output real out
);

    localparam real offset_v = offset_mv * 1e-3;
    localparam real slew_v_per_ns = slew_v_per_us * 1e-3;

    // below this distance from its goal the output settles linearly
    localparam real linear_v = slew_v_per_ns * tau_ns;

    real held;
    real goal;
    realtime updated;
    logic tick;

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // hold-phase output for the column level now
    function automatic real settled(real column, real reference);
        return reference + offset_v + gain * (held - column);
    endfunction

    // slew toward the goal while it is far, then settle with tau
    function automatic real approach(real from, real target, real elapsed_ns);
        real distance = target - from;
        real direction = distance < 0.0 ? -1.0 : 1.0;
        real slewing_ns;
        if (magnitude(distance) > linear_v) begin
            slewing_ns = (magnitude(distance) - linear_v) / slew_v_per_ns;
            if (elapsed_ns <= slewing_ns)
                return from + direction * slew_v_per_ns * elapsed_ns;
            distance = direction * linear_v;
            elapsed_ns = elapsed_ns - slewing_ns;
        end
        return target - distance * $exp(-elapsed_ns / tau_ns);
    endfunction

    initial begin
        held = 0.0;
        goal = 0.0;
        updated = 0.0;
        tick = 1'b0;
    end

    // the output is brought up to date at every input change and at least every step_ns
    always #(step_ns) tick = !tick;

    // in reset the column level is tracked and out sits at vref plus the offset
    always @(col, vref, reset, tick) begin
        out = approach(out, goal, $realtime - updated);
        updated = $realtime;
        if (reset) begin
            held = col;
            goal = vref + offset_v;
            out = goal;
        end else begin
            goal = settled(col, vref);
        end
    end

endmodule
