`timescale 1ns / 1fs

module armreadout_test;

    import armreadout_modes::*;

    // gain 4 (code 1) for most checks
    localparam real gain = 4.0;
    localparam real tau_ns = 72.0;
    localparam real offset_v = 2e-3;
    localparam real slew_v_per_ns = 5e-3;
    localparam real tolerance = 1e-6;
    localparam real linear_v = slew_v_per_ns * tau_ns;

    // gain 2 (code 3) and gain 1 (code 7), each with a settling and an offset of its own
    localparam real tau2_ns = 40.0;
    localparam real offset2_v = -1e-3;
    localparam real tau1_ns = 30.0;
    localparam real offset1_v = 3e-3;

    localparam table_t taus = '{120.0, tau_ns, 70.0, tau2_ns, 70.0, 70.0, 70.0, tau1_ns};
    localparam table_t offsets = '{0.5, offset_v * 1e3, 0.0, offset2_v * 1e3, 0.0, 0.0, 0.0, offset1_v * 1e3};

    real col = 1.8;
    real vref = 0.8;
    logic reset = 1'b1;
    logic [2:0] code = 3'd1;
    real out;
    int checks = 0;
    int failures = 0;

    armreadout #(
        .gain(nominal_gain),
        .tau_ns(taus),
        .offset_mv(offsets),
        .slew_v_per_us(uniform(slew_v_per_ns * 1e3))
    ) model (
        .col(col),
        .vref(vref),
        .reset(reset),
        .cf1(code[0]),
        .cf2(code[1]),
        .cf4(code[2]),
        .out(out)
    );

    // waits until time_ns, and 1 fs more so that the model has taken every change made then
    task automatic wait_until(real time_ns);
        /* verilator lint_off ZERODLY */
        #(time_ns - $realtime + 1e-6);
        /* verilator lint_on ZERODLY */
    endtask

    task automatic expect_out(string what, real expected);
        real error_v = out - expected;
        checks++;
        if (error_v > tolerance || error_v < -tolerance) begin
            failures++;
            $display("FAIL %s: out %.9f V, expected %.9f V", what, out, expected);
        end
    endtask

    initial begin
        real start;
        real slewing_ns;

        // reset: out at vref plus the offset
        wait_until(500.0);
        expect_out("in reset", vref + offset_v);

        reset = 1'b0;
        wait_until(1100.0);
        expect_out("after reset, no step", vref + offset_v);

        // 50 mV of column fall, linear settling
        wait_until(1200.0);
        col = 1.75;
        wait_until(1200.0 + tau_ns);
        expect_out("one tau after 50 mV", vref + offset_v + gain * 0.05 * (1.0 - $exp(-1.0)));
        wait_until(1200.0 + 10.0 * tau_ns);
        expect_out("ten tau after 50 mV", vref + offset_v + gain * 0.05 * (1.0 - $exp(-10.0)));

        // 250 mV more, a 1 V step that slews first
        wait_until(2200.0);
        start = vref + offset_v + gain * 0.05 * (1.0 - $exp(-1000.0 / tau_ns));
        slewing_ns = (1.0 - linear_v) / slew_v_per_ns;
        col = 1.5;
        wait_until(2200.0 + 64.0);
        expect_out("slewing", start + slew_v_per_ns * 64.0);
        wait_until(2200.0 + slewing_ns + tau_ns);
        expect_out("one tau after the slew", start + 1.0 - linear_v * $exp(-1.0));

        // reset in mid-row, a new column level held, then 100 mV of fall
        wait_until(3000.0);
        reset = 1'b1;
        wait_until(3000.0);
        expect_out("reset in mid-row", vref + offset_v);
        wait_until(3100.0);
        col = 1.7;
        wait_until(3200.0);
        reset = 1'b0;
        wait_until(3300.0);
        expect_out("new level held", vref + offset_v);
        col = 1.6;
        wait_until(4900.0);
        expect_out("settled after 100 mV", vref + offset_v + gain * 0.1);

        // out follows vref in hold
        vref = 0.81;
        wait_until(6400.0);
        expect_out("vref moved", vref + offset_v + gain * 0.1);

        // gain 2, code changed in reset, 100 mV of column fall
        wait_until(7000.0);
        reset = 1'b1;
        code = 3'd3;
        col = 1.8;
        wait_until(7000.0);
        expect_out("gain 2 in reset", vref + offset2_v);
        wait_until(7200.0);
        reset = 1'b0;
        wait_until(7300.0);
        col = 1.7;
        wait_until(7300.0 + tau2_ns);
        expect_out("gain 2, one tau after 100 mV", vref + offset2_v + 2.0 * 0.1 * (1.0 - $exp(-1.0)));
        wait_until(7300.0 + 10.0 * tau2_ns);
        expect_out("gain 2, ten tau after 100 mV", vref + offset2_v + 2.0 * 0.1 * (1.0 - $exp(-10.0)));

        // gain 1, 120 mV of column fall
        wait_until(8000.0);
        reset = 1'b1;
        code = 3'd7;
        col = 1.8;
        wait_until(8200.0);
        reset = 1'b0;
        wait_until(8300.0);
        col = 1.68;
        wait_until(8300.0 + tau1_ns);
        expect_out("gain 1, one tau after 120 mV", vref + offset1_v + 0.12 * (1.0 - $exp(-1.0)));
        wait_until(8300.0 + 10.0 * tau1_ns);
        expect_out("gain 1, ten tau after 120 mV", vref + offset1_v + 0.12 * (1.0 - $exp(-10.0)));

        if (failures > 0)
            $fatal(1, "armreadout_test: %0d of %0d checks failed", failures, checks);
        $display("armreadout_test: %0d checks passed", checks);
        $finish;
    end

endmodule
