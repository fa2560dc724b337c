`timescale 1ns / 1ps
module logic_bench;

    localparam real PI = 3.14159265358979;
    localparam real CARRIER_GHZ = 2.5;
    localparam real EN_AT_NS = 20.0;
    localparam real VALID_NS = 500.0;        // en to ready
    localparam real DETECT_NS = 10.0;        // burst start to detect
    localparam real RELEASE_NS = 40.0;       // burst end to detect low
    localparam real DEADLINE_NS = 2000.0;
    localparam logic [4:0] MARGIN = 5'd14;

    // The input of the quiet cases never moves, so a 0.25 ns model step loses nothing
    // and keeps the run short.
    localparam real QUIET_STEP_NS = 0.25;

    // Offsets put the quiet sq half a step below a tap of the default string. The
    // expected code is worked out from each instance's own parameters.
    localparam real LSB_MV = 5.1;
    localparam int REP_TAP = 24;

    localparam int SWEEP = 65;               // quiet codes 0 to 64 at margin 0
    localparam int MARGIN_CASES = 13;
    localparam int QUIET_CASES = SWEEP + MARGIN_CASES;
    localparam int CASES = QUIET_CASES + 2 + 1 + 3 + 2;

    logic clk;
    int failures = 0;
    int checks = 0;
    int finished = 0;

    // CLOCK
    // Rising at 0.325 ns and every 2 ns after, as in the transistor benches.
    initial begin
        clk = 1'b0;
        #0.325 clk = 1'b1;
        forever #1 clk = ~clk;
    end

    // CHECKS
    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // Lowest code at which the quiet sq no longer fires the comparator, 64 if none.
    function automatic int quiet_level(input real rep_v, input real rest_v, input real offset_mv,
                                       input real tap_v, input real lsb_v, input real comp_offset_v,
                                       input int rep_tap);
        real sq;
        sq = rep_v + rest_v + offset_mv * 1e-3;
        for (int tap = 0; tap < 64; tap++)
            if (!(sq - (rep_v + tap_v + (real'(tap) - real'(rep_tap)) * lsb_v) > comp_offset_v))
                return tap;
        return 64;
    endfunction

`define QUIET_LEVEL(m) quiet_level(m.REP_V, m.REST_V, m.OFFSET_MV, m.TAP_V, m.LSB_V, m.COMP_OFFSET_V, m.REP_TAP)

    // Code 0 is never tried, so a quiet level at or below tap 1 reads as code 1 and an error.
    function automatic int expected_code(input int quiet, input int margin);
        int sum;
        sum = (quiet < 1 ? 1 : quiet) + margin;
        return sum > 63 ? 63 : sum;
    endfunction

    function automatic bit expected_error(input int quiet, input int margin);
        return quiet <= 1 || quiet >= 64 || quiet + margin > 63;
    endfunction

    task automatic check_calibration(input string label, input int quiet, input int margin,
                                     input logic [5:0] code, input logic cal_err);
        int want_code;
        bit want_error;
        want_code = expected_code(quiet, margin);
        want_error = expected_error(quiet, margin);
        check(code === 6'(want_code) && cal_err === want_error,
              $sformatf("%s: code %0d cal_err %b, expected code %0d cal_err %0b (quiet code %0d, margin %0d)",
                        label, code, cal_err, want_code, want_error, quiet, margin));
    endtask

    task automatic check_ready_time(input string label, input real delay, input real bias_ok_ns);
        real earliest;
        earliest = bias_ok_ns + 7 * 32.0;    // six search steps and the final step
        check(delay >= earliest && delay <= VALID_NS,
              $sformatf("%s: ready %.1f ns after en, expected %.0f to %.0f ns",
                        label, delay, earliest, VALID_NS));
    endtask

    // MARGIN AND SATURATION CASES
    // {quiet code, margin}
    function automatic logic [11:0] margin_case(input int index);
        case (index)
            0:  return {7'd24, 5'd14};
            1:  return {7'd24, 5'd31};
            2:  return {7'd10, 5'd31};
            3:  return {7'd32, 5'd31};      // sum exactly 63
            4:  return {7'd33, 5'd31};
            5:  return {7'd40, 5'd31};
            6:  return {7'd49, 5'd14};      // sum exactly 63
            7:  return {7'd50, 5'd14};
            8:  return {7'd63, 5'd14};
            9:  return {7'd0, 5'd14};
            10: return {7'd1, 5'd31};
            11: return {7'd64, 5'd14};
            default: return {7'd64, 5'd31};
        endcase
    endfunction

    // QUIET CALIBRATIONS
    logic quiet_en = 1'b0;

    initial #(EN_AT_NS) quiet_en = 1'b1;

    for (genvar i = 0; i < QUIET_CASES; i++) begin : quiet
        localparam logic [11:0] SETUP = i < SWEEP ? {7'(i), 5'd0} : margin_case(i - SWEEP);
        localparam int TARGET = SETUP[11:5];
        localparam logic [4:0] CASE_MARGIN = SETUP[4:0];

        logic detect, ready, cal_err;
        logic [5:0] code;
        int rises = 0;

        // An ideal string and comparator, so that each offset lands half an LSB into
        // its tap.
        wensquelch_model #(
            .OFFSET_MV((TARGET - REP_TAP - 0.5) * LSB_MV),
            .REST_V(0.0),
            .TAP_V(0.0),
            .LSB_V(LSB_MV * 1e-3),
            .COMP_OFFSET_V(0.0),
            .STEP_NS(QUIET_STEP_NS)
        ) dut (
            .in(0.0), .clk(clk), .en(quiet_en), .margin(CASE_MARGIN),
            .detect(detect), .ready(ready), .code(code), .cal_err(cal_err)
        );

        always @(posedge detect) rises++;

        initial begin
            string label;
            int level;
            real ready_at;
            label = $sformatf("quiet at code %0d (offset %.2f mV), margin %0d", TARGET, dut.OFFSET_MV, CASE_MARGIN);
            level = `QUIET_LEVEL(dut);
            check(level == TARGET,
                  $sformatf("%s: quiet code %0d, the offset was meant for %0d", label, level, TARGET));

            while (ready !== 1'b1 && $realtime < DEADLINE_NS) @(posedge clk);
            ready_at = $realtime;
            #0.5;
            check(ready === 1'b1, $sformatf("%s: ready never rose", label));
            check_ready_time(label, ready_at - EN_AT_NS, dut.BIAS_OK_NS);
            check_calibration(label, level, CASE_MARGIN, code, cal_err);

            // Above the top tap the comparator fires at every code, and detect is held low
            // by cal_err. Below the bottom it never fires.
            #20;
            check(rises == 0, $sformatf("%s: detect rose %0d times on a quiet input, expected none",
                                        label, rises));
            if (level >= 64)
                check(dut.cmp === 1'b1 && cal_err === 1'b1,
                      $sformatf("%s: comparator %b cal_err %b above the string, expected both high",
                                label, dut.cmp, cal_err));
            if (level == 0)
                check(dut.cmp === 1'b0 && cal_err === 1'b1,
                      $sformatf("%s: comparator %b cal_err %b below the string, expected low and high",
                                label, dut.cmp, cal_err));
            finished++;
        end
    end

    // ABORT AND RECALIBRATION
    // en falls after the first search decision, then in the final step just before ready.
    for (genvar i = 0; i < 2; i++) begin : abort
        localparam real ABORT_NS = i == 0 ? 50.0 : 210.0;     // after the search starts

        logic en = 1'b0;
        logic detect, ready, cal_err;
        logic [5:0] code;
        int ready_rises = 0;

        wensquelch_model #(.STEP_NS(QUIET_STEP_NS)) dut (
            .in(0.0), .clk(clk), .en(en), .margin(MARGIN),
            .detect(detect), .ready(ready), .code(code), .cal_err(cal_err)
        );

        always @(posedge ready) ready_rises++;

        initial begin
            string label;
            real restart;
            real ready_at;
            label = $sformatf("en low %.0f ns into the search", ABORT_NS);

            // The logic's clock is stopped while en is low, and en starts low here with no
            // event, so the code stays unknown until en rises and the reset takes it.
            #(EN_AT_NS) en = 1'b1;
            while ((code === 6'd0 || $isunknown(code)) && $realtime < DEADLINE_NS) @(posedge clk);
            #(ABORT_NS);
            check(ready === 1'b0 && code !== 6'd0,
                  $sformatf("%s: expected the search under way, saw ready %b code %0d", label, ready, code));

            en = 1'b0;
            #0.5;
            check(ready === 1'b0 && detect === 1'b0 && code === 6'd0 && cal_err === 1'b0,
                  $sformatf("%s: ready %b detect %b code %0d cal_err %b, expected all low at once",
                            label, ready, detect, code, cal_err));
            #20;
            restart = $realtime;
            en = 1'b1;

            while (ready !== 1'b1 && $realtime < restart + 2 * VALID_NS) @(posedge clk);
            ready_at = $realtime;
            #0.5;
            check(ready_rises == 1,
                  $sformatf("%s: ready rose %0d times, expected once after en rose again", label, ready_rises));
            check_ready_time(label, ready_at - restart, dut.BIAS_OK_NS);
            check_calibration(label, `QUIET_LEVEL(dut), MARGIN, code, cal_err);
            finished++;
        end
    end

    // LATE BIAS
    // Two calibrations from the same en, one with bias_ok 300 ns late.
    localparam real LATE_BIAS_NS = 300.0;

    logic bias_en = 1'b0;
    logic prompt_detect, prompt_ready, prompt_cal_err;
    logic late_detect, late_ready, late_cal_err;
    logic [5:0] prompt_code, late_code;

    wensquelch_model #(.STEP_NS(QUIET_STEP_NS)) prompt (
        .in(0.0), .clk(clk), .en(bias_en), .margin(MARGIN),
        .detect(prompt_detect), .ready(prompt_ready), .code(prompt_code), .cal_err(prompt_cal_err)
    );

    wensquelch_model #(.STEP_NS(QUIET_STEP_NS), .BIAS_OK_NS(LATE_BIAS_NS)) late (
        .in(0.0), .clk(clk), .en(bias_en), .margin(MARGIN),
        .detect(late_detect), .ready(late_ready), .code(late_code), .cal_err(late_cal_err)
    );

    initial begin
        real prompt_start, late_start, prompt_ready_at, late_ready_at;
        real shift;
        prompt_start = -1.0;
        late_start = -1.0;
        prompt_ready_at = -1.0;
        late_ready_at = -1.0;

        #(EN_AT_NS) bias_en = 1'b1;
        while ((prompt_ready !== 1'b1 || late_ready !== 1'b1) && $realtime < DEADLINE_NS) begin
            @(posedge clk);
            #0.5;
            if (prompt_start < 0.0 && prompt_code !== 6'd0) prompt_start = $realtime;
            if (late_start < 0.0 && late_code !== 6'd0) late_start = $realtime;
            if (prompt_ready_at < 0.0 && prompt_ready === 1'b1) prompt_ready_at = $realtime;
            if (late_ready_at < 0.0 && late_ready === 1'b1) late_ready_at = $realtime;
        end

        shift = late.BIAS_OK_NS - prompt.BIAS_OK_NS;
        check(late_ready === 1'b1 && prompt_ready === 1'b1,
              $sformatf("late bias: ready %b, with prompt bias %b, expected both high", late_ready, prompt_ready));
        check(late_start >= EN_AT_NS + late.BIAS_OK_NS,
              $sformatf("late bias: search started %.1f ns after en, before bias_ok at %.0f ns",
                        late_start - EN_AT_NS, late.BIAS_OK_NS));
        check(late_start - prompt_start >= shift - 4.0 && late_start - prompt_start <= shift + 4.0,
              $sformatf("late bias: search started %.1f ns after the prompt one, expected %.0f ns",
                        late_start - prompt_start, shift));
        check(late_ready_at - late_start >= prompt_ready_at - prompt_start - 4.0
              && late_ready_at - late_start <= prompt_ready_at - prompt_start + 4.0,
              $sformatf("late bias: search took %.1f ns, expected %.1f ns as with prompt bias",
                        late_ready_at - late_start, prompt_ready_at - prompt_start));
        check_calibration("prompt bias", `QUIET_LEVEL(prompt), MARGIN, prompt_code, prompt_cal_err);
        check_calibration("late bias", `QUIET_LEVEL(late), MARGIN, late_code, late_cal_err);
        finished++;
    end

    // BURSTS DURING CALIBRATION
    // The input must be quiet while calibrating. A burst can only raise the code or set
    // cal_err, and detect must stay low until ready. Each burst starts with the search
    // and ends before the final decision, at the first decision for the short one.
    for (genvar i = 0; i < 3; i++) begin : calburst
        localparam real AMPLITUDE = i == 1 ? 0.4 : 0.15;
        localparam real LENGTH_NS = i == 2 ? 45.0 : 195.0;

        logic en = 1'b0;
        real envelope = 0.0;
        real in;
        logic detect, ready, cal_err;
        logic [5:0] code;
        int early = 0;
        int rises = 0;

        wensquelch_model dut (
            .in(in), .clk(clk), .en(en), .margin(MARGIN),
            .detect(detect), .ready(ready), .code(code), .cal_err(cal_err)
        );

        always #(dut.STEP_NS) in = envelope * $sin(2.0 * PI * CARRIER_GHZ * $realtime);

        always @(posedge detect) begin
            rises++;
            if (ready !== 1'b1) early++;
        end

        initial begin
            string label;
            int quiet_code;
            label = $sformatf("%.0f mV burst for %.0f ns in the search", AMPLITUDE * 1e3, LENGTH_NS);
            quiet_code = expected_code(`QUIET_LEVEL(dut), MARGIN);

            #(EN_AT_NS) en = 1'b1;
            while ((code === 6'd0 || $isunknown(code)) && $realtime < DEADLINE_NS) @(posedge clk);
            envelope = AMPLITUDE;
            #(LENGTH_NS);
            envelope = 0.0;

            while (ready !== 1'b1 && $realtime < DEADLINE_NS) @(posedge clk);
            #0.5;
            check(ready === 1'b1, $sformatf("%s: ready never rose", label));
            check(cal_err === 1'b1 || code > quiet_code,
                  $sformatf("%s: code %0d cal_err %b, expected above %0d or cal_err",
                            label, code, cal_err, quiet_code));
            if (i == 1)
                check(cal_err === 1'b1 && code === 6'd63,
                      $sformatf("%s: code %0d cal_err %b, expected 63 and cal_err as every code fires",
                                label, code, cal_err));
            $display("note: %s gives code %0d cal_err %b, %0d when quiet", label, code, cal_err, quiet_code);

            #50;
            check(early == 0, $sformatf("%s: detect rose %0d times before ready, expected none", label, early));
            check(rises == 0, $sformatf("%s: detect rose %0d times on a quiet input after ready, expected none",
                                        label, rises));
            finished++;
        end
    end

    // LISTENING
    // 150 mV bursts at four clock phases, then the en fall, on the first instance.
    // 50 mV held for 200 ns, then 400 mV, on the second.
    for (genvar i = 0; i < 2; i++) begin : listen
        logic en = 1'b0;
        real envelope = 0.0;
        real in;
        logic detect, ready, cal_err;
        logic [5:0] code;
        int rises = 0;
        int falls = 0;
        real first_rise = -1.0;
        real last_fall = -1.0;

        wensquelch_model dut (
            .in(in), .clk(clk), .en(en), .margin(MARGIN),
            .detect(detect), .ready(ready), .code(code), .cal_err(cal_err)
        );

        always #(dut.STEP_NS) in = envelope * $sin(2.0 * PI * CARRIER_GHZ * $realtime);

        always @(posedge detect) begin
            rises++;
            if (first_rise < 0.0) first_rise = $realtime;
        end

        always @(negedge detect) begin
            falls++;
            last_fall = $realtime;
        end

        task automatic burst(input real amplitude, input real length, input real phase, input bit flagged);
            string label;
            real start;
            real stop;
            int falls_in_burst;
            label = $sformatf("%.0f mV burst, %.1f ns after the clock", amplitude * 1e3, phase);

            @(posedge clk);
            #(phase);
            rises = 0;
            falls = 0;
            first_rise = -1.0;
            last_fall = -1.0;
            start = $realtime;
            envelope = amplitude;
            #(length);
            envelope = 0.0;
            stop = $realtime;
            falls_in_burst = falls;
            #(RELEASE_NS);

            if (flagged) begin
                string message;
                if (first_rise < 0.0)
                    message = $sformatf("%s: detect never rose", label);
                else
                    message = $sformatf("%s: detect rose %.2f ns after the burst began, limit %.0f ns",
                                        label, first_rise - start, DETECT_NS);
                check(first_rise >= start && first_rise <= start + DETECT_NS, message);
                check(rises == 1 && falls_in_burst == 0,
                      $sformatf("%s: detect rose %0d times and fell %0d times in the burst, expected one rise",
                                label, rises, falls_in_burst));
                check(detect === 1'b0 && last_fall > stop,
                      $sformatf("%s: detect %b %.0f ns after the burst ended, expected it low", label,
                                detect, RELEASE_NS));
                $display("note: %s detected after %.2f ns, released after %.2f ns",
                         label, first_rise - start, last_fall - stop);
            end else begin
                check(rises == 0 && detect === 1'b0,
                      $sformatf("%s held %.0f ns: detect rose %0d times, expected none", label, length, rises));
            end
        endtask

        initial begin
            string label;
            real ready_at;
            label = $sformatf("listening %0d", i);

            #(EN_AT_NS) en = 1'b1;
            while (ready !== 1'b1 && $realtime < DEADLINE_NS) @(posedge clk);
            ready_at = $realtime;
            #0.5;
            check(ready === 1'b1, $sformatf("%s: ready never rose", label));
            check_ready_time(label, ready_at - EN_AT_NS, dut.BIAS_OK_NS);
            check_calibration(label, `QUIET_LEVEL(dut), MARGIN, code, cal_err);

            rises = 0;
            #30;
            check(rises == 0 && detect === 1'b0,
                  $sformatf("%s: detect %b after %0d rises on a quiet input, expected low", label, detect, rises));

            if (i == 0) begin
                for (int step = 0; step < 4; step++)
                    burst(0.15, 25.0, 0.5 * step, 1'b1);

                en = 1'b0;
                #0.5;
                check(ready === 1'b0 && detect === 1'b0 && code === 6'd0 && cal_err === 1'b0,
                      $sformatf("%s: en low left ready %b detect %b code %0d cal_err %b, expected all low",
                                label, ready, detect, code, cal_err));
            end else begin
                burst(0.05, 200.0, 0.0, 1'b0);
                burst(0.4, 30.0, 0.0, 1'b1);
            end
            finished++;
        end
    end

    // RESULT
    initial begin
        while (finished < CASES && $realtime < DEADLINE_NS) #10;
        check(finished == CASES, $sformatf("%0d of %0d cases finished by %.0f ns", finished, CASES, DEADLINE_NS));
        $display("RESULT failures=%0d checks=%0d", failures, checks);
        $finish;
    end

endmodule
