// Release of the real-number model on the characterisation bursts, code held at 37.
`timescale 1ns / 1ps
module model_release;

    real in;
    real envelope;
    logic clk;
    logic en;
    logic detect;
    logic ready;
    logic [5:0] code;
    logic cal_err;

    wensquelch_model #(
`include "model_params.svh"
    ) dut (
        .in      (in),
        .clk     (clk),
        .en      (en),
        .margin  (5'd13),
        .detect  (detect),
        .ready   (ready),
        .code    (code),
        .cal_err (cal_err)
    );

`include "release_envelope.svh"

    // CLOCK
    initial begin
        clk = 1'b0;
        #0.325 clk = 1'b1;
        forever #1 clk = ~clk;
    end

    // CHARACTERISATION LOGIC
    // As in the transistor run: code 37, the comparator deciding every cycle from 346.5 ns.
    initial begin
        en = 1'b0;
        force dut.code = 6'd37;
        force dut.cmp_clr = 1'b0;
        force dut.cmp_en = 1'b0;
        force dut.ready = 1'b0;
        #20 en = 1'b1;
        #326.5;
        force dut.cmp_en = 1'b1;
        force dut.ready = 1'b1;
    end

    initial begin
        in = 0.0;
        envelope = 0.0;
        forever begin
            #0.01;
            envelope = wsq_envelope($realtime);
            in = envelope * $sin(2.0 * 3.14159265358979 * 2.5 * $realtime);
        end
    end

    // RELEASE
    // Comparator falls after the 150 mV burst (ends at 860.5 ns) and the 400 mV burst
    // (1050.5 ns), each only if it fired at the burst's end.
    task automatic release_after(input real end_ns, input string name);
        real fell;
        #(end_ns - 1.5 - $realtime);
        if (dut.cmp !== 1'b1) begin
            $display("model_release: the comparator is not set before %.1f ns", end_ns);
            return;
        end
        #1.5;
        @(negedge dut.cmp);
        fell = $realtime;
        $display("%s = %.4f", name, fell - end_ns);
    endtask

    initial begin
        release_after(860.5, "release_150_model_ns");
        release_after(1050.5, "release_400_model_ns");
        $finish;
    end

    initial begin
        #1100;
        $display("model_release: the comparator did not fall");
        $finish;
    end

endmodule
