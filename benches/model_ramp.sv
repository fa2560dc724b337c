// Threshold ramp on the real-number model, the same ramp as the transistor threshold run.
`timescale 1ns / 1ps
module model_ramp;

    real in;
    real envelope;
    logic clk;
    logic en;
    logic [4:0] margin;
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
        .margin  (margin),
        .detect  (detect),
        .ready   (ready),
        .code    (code),
        .cal_err (cal_err)
    );

    // CLOCK
    // Rising at 0.325 ns and every 2 ns after, as the bench's 50 ps edges cross half way.
    initial begin
        clk = 1'b0;
        #0.325 clk = 1'b1;
        forever #1 clk = ~clk;
    end

    // ENABLE AND MARGIN
    initial begin
        margin = 5'd13;
        en = 1'b0;
        #20 en = 1'b1;
    end

    // RAMP
    // The envelope of the transistor threshold run, point for point from its deck.
`include "ramp_envelope.svh"

    initial begin
        in = 0.0;
        envelope = 0.0;
        forever begin
            #0.01;
            envelope = wsq_envelope($realtime);
            in = envelope * $sin(2.0 * 3.14159265358979 * 2.5 * $realtime);
        end
    end

    // THRESHOLD
    real ready_at;
    initial begin
        ready_at = -1.0;
        @(posedge ready) ready_at = $realtime;
    end

    initial begin
        @(posedge detect);
        if (ready_at < 0.0 || $realtime < RAMP_START_NS + 10.0)
            $display("model_ramp: detect rose at %.3f ns before the ramp", $realtime);
        else
            $display("vth_model_mv = %.4f", envelope * 1e3);
        $display("code_model = %0d", code);
        $display("cal_err_model = %0d", cal_err);
        $display("ready_ns = %.3f", ready_at);
        $finish;
    end

    initial begin
        #(RAMP_END_NS);
        $display("model_ramp: detect never rose");
        $finish;
    end

endmodule
