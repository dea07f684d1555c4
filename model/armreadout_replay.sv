`timescale 1ns / 1fs

module armreadout_replay #(
    parameter int code = 1,
    parameter real gain = 4.0,
    parameter real tau_ns = 70.0,
    parameter real offset_mv = 0.0,
    parameter real slew_v_per_us = 20.0
);

    import armreadout_modes::*;

    // The fitted mode's entries replace the defaults at its code alone, so that a model that
    // decodes cf1, cf2 and cf4 wrongly runs on the defaults of another mode and shows it.
    localparam table_t gains = with_entry(nominal_gain, code, gain);
    localparam table_t taus = with_entry(uniform(70.0), code, tau_ns);
    localparam table_t offsets = with_entry(uniform(0.0), code, offset_mv);
    localparam table_t slews = with_entry(uniform(20.0), code, slew_v_per_us);
    localparam logic [2:0] cf = 3'(code);

    // the model takes each input change before out is written
    localparam realtime take_ns = 1e-6;

    real col = 0.0;
    real vref = 0.0;
    logic reset = 1'b1;
    real out;

    armreadout #(
        .gain(gains),
        .tau_ns(taus),
        .offset_mv(offsets),
        .slew_v_per_us(slews)
    ) model (
        .col(col),
        .vref(vref),
        .reset(reset),
        .cf1(cf[0]),
        .cf2(cf[1]),
        .cf4(cf[2]),
        .out(out)
    );

    initial begin
        if (code < 0 || code > 7)
            $fatal(1, "code %0d is not one of 0 to 7", code);
    end

    initial begin
        string samples_path;
        string out_path;
        int samples;
        int outputs;
        int fields;
        int level;
        int count;
        logic finished;
        real time_s;
        real column;
        real reference;
        real previous_s;

        count = 0;
        previous_s = -1.0;
        if (!$value$plusargs("samples=%s", samples_path))
            $fatal(1, "no +samples=FILE");
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "no +out=FILE");
        samples = $fopen(samples_path, "r");
        if (samples == 0)
            $fatal(1, "cannot read %s", samples_path);
        outputs = $fopen(out_path, "w");
        if (outputs == 0)
            $fatal(1, "cannot write %s", out_path);

        // each line holds the time in s, the column, vref, and reset as 0 or 1
        finished = 1'b0;
        while (!finished) begin
            fields = $fscanf(samples, "%f %f %f %d\n", time_s, column, reference, level);
            if (fields <= 0 && $feof(samples) != 0) begin
                finished = 1'b1;
            end else begin
                if (fields != 4)
                    $fatal(1, "unparsed line %0d of %s", count + 1, samples_path);
                if (time_s <= previous_s)
                    $fatal(1, "time does not increase at line %0d of %s", count + 1, samples_path);
                if (level != 0 && level != 1)
                    $fatal(1, "reset is neither 0 nor 1 at line %0d of %s", count + 1, samples_path);

                /* verilator lint_off ZERODLY */
                if (time_s * 1e9 > $realtime)
                    #(time_s * 1e9 - $realtime);
                /* verilator lint_on ZERODLY */
                reset = level[0];
                col = column;
                vref = reference;
                #(take_ns);
                $fdisplay(outputs, "%.12e %.12e", time_s, out);
                previous_s = time_s;
                count++;
            end
        end

        if (count == 0)
            $fatal(1, "no samples in %s", samples_path);
        $fclose(samples);
        $fclose(outputs);
        $finish;
    end

endmodule
