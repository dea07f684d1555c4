`timescale 1ns / 1fs

// One entry per gain code, code = cf1 + 2 cf2 + 4 cf4. The package stays in this file, so that
// the model remains a single file for the system simulations.
/* verilator lint_off DECLFILENAME */
package armreadout_modes;
/* verilator lint_on DECLFILENAME */

    typedef real table_t [8];

    localparam table_t nominal_gain = '{8.0, 4.0, 8.0 / 3.0, 2.0, 1.6, 8.0 / 6.0, 8.0 / 7.0, 1.0};

    function automatic table_t uniform(real value);
        table_t entries;
        foreach (entries[i]) entries[i] = value;
        return entries;
    endfunction

    // base with the entry of code replaced by value
    function automatic table_t with_entry(table_t base, int code, real value);
        table_t entries = base;
        foreach (entries[i]) if (i == code) entries[i] = value;
        return entries;
    endfunction

endpackage

module armreadout #(
    parameter armreadout_modes::table_t gain = armreadout_modes::nominal_gain,
    parameter armreadout_modes::table_t tau_ns = armreadout_modes::uniform(70.0),
    parameter armreadout_modes::table_t offset_mv = armreadout_modes::uniform(0.0),
    parameter armreadout_modes::table_t slew_v_per_us = armreadout_modes::uniform(20.0),
    parameter real step_ns = 0.5
) (
    input real col,
    input real vref,
    input logic reset,
    input logic cf1,
    input logic cf2,
    input logic cf4,
    output real out
);

    real held;
    real goal;
    realtime updated;
    logic tick;
    logic [2:0] code;

    assign code = {cf4, cf2, cf1};

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // slew toward the goal while it is far, then settle with tau
    function automatic real approach(real from, real target, real elapsed_ns, real tau, real slew_v_per_ns);
        real distance = target - from;
        real direction = distance < 0.0 ? -1.0 : 1.0;
        real linear_v = slew_v_per_ns * tau;
        real slewing_ns;
        if (magnitude(distance) > linear_v) begin
            slewing_ns = (magnitude(distance) - linear_v) / slew_v_per_ns;
            if (elapsed_ns <= slewing_ns)
                return from + direction * slew_v_per_ns * elapsed_ns;
            distance = direction * linear_v;
            elapsed_ns = elapsed_ns - slewing_ns;
        end
        return target - distance * $exp(-elapsed_ns / tau);
    endfunction

    initial begin
        held = 0.0;
        goal = 0.0;
        updated = 0.0;
        tick = 1'b0;
    end

    // the output is brought up to date at every input change and at least every step_ns
    always #(step_ns) tick = !tick;

    // In reset the column level is tracked and out sits at vref plus the offset. The code is meant
    // to change only in reset, as in the transistors, where a change in hold moves the charge on
    // the feedback bank. Here a change in hold only moves the goal.
    always @(col, vref, reset, code, tick) begin
        real offset_v;
        offset_v = offset_mv[code] * 1e-3;
        out = approach(out, goal, $realtime - updated, tau_ns[code], slew_v_per_us[code] * 1e-3);
        updated = $realtime;
        if (reset) begin
            held = col;
            goal = vref + offset_v;
            out = goal;
        end else begin
            goal = vref + offset_v + gain[code] * (held - col);
        end
    end

endmodule
