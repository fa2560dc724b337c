// Power-up, search and listening checks of wsq_cal from random register states.
`timescale 1ns / 1ps
module tb_wsq_cal;

    logic       clk = 1'b0;
    logic       en_int;
    logic       bias_ok;
    logic [4:0] margin;
    logic       cmp = 1'b0;
    logic [5:0] code;
    logic       cmp_en, cmp_clr, detect, ready, cal_err;

    int seed;
    int rng;                      // random state for $random
    int quiet_code;               // lowest code that stops the comparator
    int forced_quiet;
    int burst;                    // comparator fires at every code
    int unresolved;               // the decisions at the final code never resolve
    int failures = 0;
    int unknowns = 0;
    int decisions = 0;
    int cycles_to_ready;
    int bias_ok_cycle;
    int cycle = 0;
    int decision_cycles[$];

    wsq_cal dut (.*);

    always #1 clk = ~clk;

    // COMPARATOR
    // Fires while the threshold code is below quiet_code; decides on enabled edges
    // and holds its decision, as the SR latch does, until cmp_clr clears it.
    always @(posedge clk) begin
        cycle <= cycle + 1;
        if (cmp_en) begin
            if (!(unresolved && !ready && (decision_cycles.size() == 12 || decision_cycles.size() == 13)))
                cmp <= #0.5 burst ? 1'b1 : (int'(code) < quiet_code);
            decisions <= decisions + 1;
            if (!ready) decision_cycles.push_back(cycle);
        end
    end

    always @(posedge cmp_clr) cmp <= #0.3 1'b0;

    int logic_edges = 0;
    always @(posedge dut.clk_logic) logic_edges++;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL seed %0d: %s", seed, what);
        end
    endtask

    // en_int low for three cycles, then a full calibration from the rise
    task automatic recalibrate();
        en_int = 1'b0;
        repeat (3) @(posedge clk);
        #0.3 en_int = 1'b1;
        wait (ready);
        #0.2;
    endtask

    task automatic scramble();
        // random register states, as at power-up
        dut.rst_sync = $random(rng);
        dut.phase = $random(rng);
        dut.ring = $random(rng);
        dut.tick = $random(rng);
        dut.state = $random(rng);
        dut.count = $random(rng);
        dut.trial = $random(rng);
        dut.result = $random(rng);
        dut.code = $random(rng);
        dut.ready = $random(rng);
        dut.cal_err = $random(rng);
        dut.cmp_en = $random(rng);
        dut.cmp_clr = $random(rng);
        dut.u_search_gate.en_latched = $random(rng);
        dut.u_step_gate.en_latched = $random(rng);
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        rng = seed;
        quiet_code = 5 + $unsigned($random(rng)) % 40;
        if ($value$plusargs("quiet=%d", forced_quiet)) quiet_code = forced_quiet;
        unresolved = $test$plusargs("unresolved");
        margin = 5'd14;
        burst = 0;

        // en_int high through power-up, bias_ok late
        en_int = 1'b1;
        bias_ok = 1'b0;
        if (!$test$plusargs("xstart")) scramble();
        repeat (3) @(posedge clk);
        #0.2;
        check(!ready && !detect && !cal_err && code == 0 && !cmp_en && cmp_clr,
              "outputs not reset while bias_ok is low");

        repeat (37 + $unsigned($random(rng)) % 20) @(posedge clk);
        #0.3 bias_ok = 1'b1;
        bias_ok_cycle = cycle;
        decisions = 0;
        decision_cycles = {};

        // unknown outputs after reset
        repeat (4) @(posedge clk);
        #0.2;
        if ((^{code, cmp_en, cmp_clr, detect, ready, cal_err}) === 1'bx) begin
            unknowns++;
            $display("UNKNOWN seed %0d: code %b cmp_en %b cmp_clr %b detect %b ready %b cal_err %b",
                     seed, code, cmp_en, cmp_clr, detect, ready, cal_err);
        end

        wait (ready);
        cycles_to_ready = cycle - bias_ok_cycle;
        check(cycles_to_ready >= 2 + 96 + 96 && cycles_to_ready <= 2 + 96 + 96 + 18,
              $sformatf("ready after %0d cycles", cycles_to_ready));
        // two adjacent decisions a step, six steps and the final code
        check(decision_cycles.size() == 14,
              $sformatf("%0d decisions in the search and at the final code", decision_cycles.size()));
        for (int i = 1; i < decision_cycles.size(); i++)
            check(decision_cycles[i] - decision_cycles[i - 1] == (i % 2 ? 1 : 15),
                  "decisions are not in pairs 16 cycles apart");
        #0.2;
        check(code == quiet_code + 14, $sformatf("code %0d for quiet code %0d", code, quiet_code));
        check(!cal_err, "cal_err on a good search");
        check(!detect, "detect high as ready rises");

        // listening: comparator every cycle, detect follows it
        repeat (3) @(posedge clk);
        check(cmp_en, "cmp_en low while listening");
        quiet_code = 64;
        repeat (3) @(posedge clk);
        #0.8;
        check(detect, "detect low while the comparator fires");
        quiet_code = 0;
        repeat (3) @(posedge clk);
        #0.8;
        check(!detect, "detect high while the comparator is quiet");

        // en_int low aborts, the next rise searches again; a comparator that always fires gives cal_err
        en_int = 1'b0;
        #0.1;
        check(!ready && !detect, "en_int low does not clear ready and detect");
        logic_edges = 0;
        repeat (5) @(posedge clk);
        check(logic_edges == 0, $sformatf("%0d edges of the logic's clock with en_int low", logic_edges));
        burst = 1;
        #0.3 en_int = 1'b1;
        wait (ready);
        #0.2;
        check(cal_err && code == 63, $sformatf("no cal_err for a search that never stopped (code %0d)", code));
        repeat (3) @(posedge clk);
        #0.8;
        check(cmp && !detect, $sformatf("detect %b with cal_err high and the comparator firing", detect));

        // saturated sum
        burst = 0;
        quiet_code = 60;
        margin = 5'd14;
        recalibrate();
        check(cal_err && code == 63, "no cal_err for a saturated sum");

        // a comparator that never fires leaves the search below the string
        quiet_code = 0;
        recalibrate();
        check(cal_err && code == 15, $sformatf("no cal_err for a search that never fired (code %0d)", code));

        $display("RESULT seed=%0d failures=%0d unknowns=%0d", seed, failures, unknowns);
        $finish;
    end

    initial begin
        #30000;
        $display("RESULT seed=%0d failures=%0d unknowns=%0d timeout", seed, failures + 1, unknowns);
        $finish;
    end

endmodule
