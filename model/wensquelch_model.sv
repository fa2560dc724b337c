// Real-number model of the wensquelch squelch around its own calibration logic.
`timescale 1ns / 1ps
module wensquelch_model #(
    // The defaults are the model bench's figures at tt.

    // SQUARER AND BOOSTER
    parameter real GAIN = 18.07,          // step on sq per V^2 of mean square at the pin
    parameter real STEP_MAX = 0.490,      // V, where the booster's falling input resistance stops the step
    parameter real KNEE = 1.0,            // sharpness of that stop
    parameter real RISE_NS = 5.09,       // sq rise
    parameter real LAG_NS = 1.0,         // diode node and mirror, ahead of the output pole
    parameter real FALL_NS = 4.74,       // sq fall with the booster

    // REPLICA AND SERVO
    parameter real REP_V = 0.891,         // quiet rep
    parameter real REST_V = 2.6e-3,        // quiet sq minus rep, one decision in 16 cycles
    parameter real KICK_V = 1.9e-3,        // shift of sq minus vth with a decision every cycle
    parameter real OFFSET_MV = 0.0,     // mismatch share of quiet sq minus rep
    parameter real SETTLE_NS = 141.0,   // en to quiet sq within 5 mV

    // STRING
    parameter real LSB_V = 5.16e-3,
    parameter real TAP_V = -1.9e-3,         // vth minus rep at the rep tap, one decision in 16 cycles
    parameter int  REP_TAP = 24,

    // COMPARATOR
    parameter real COMP_OFFSET_V = 0.87e-3,
    parameter real COMP_DELAY_NS = 0.316,
    parameter real NOISE_MV = 0.0,      // rms at the comparator input, drawn at each decision
    parameter int  SEED = 1,

    // BIAS
    parameter real BIAS_OK_NS = 58.4,   // en to bias_ok

    parameter real STEP_NS = 0.01
) (
    input  real        in,
    input  logic       clk,
    input  logic       en,
    input  logic [4:0] margin,
    output logic       detect,
    output logic       ready,
    output logic [5:0] code,
    output logic       cal_err
);

    real sq;
    real vth;
    real rep;
    real mean_square;
    real lagged;
    real step;
    real enabled_at;
    logic bias_ok;
    logic cmp;
    logic cmp_en;
    logic cmp_clr;

    // SQUARER LAW
    // The step follows the mean square at the pin and saturates at STEP_MAX.
    function automatic real squarer_step(input real ms);
        return GAIN * ms / (1.0 + (GAIN * ms / STEP_MAX) ** KNEE) ** (1.0 / KNEE);
    endfunction

    // QUIET LEVEL
    // Exponential from 0 V, within 5 mV of its final value SETTLE_NS after en.
    function automatic real settling(input real since_ns, input real final_v);
        real tau;
        if (final_v <= 5e-3)
            return final_v;
        tau = SETTLE_NS / $ln(final_v / 5e-3);
        return final_v * (1.0 - $exp(-since_ns / tau));
    endfunction

    // STRING
    function automatic real threshold(input logic [5:0] tap, input real rep_v);
        return rep_v + TAP_V + (real'(tap) - real'(REP_TAP)) * LSB_V;
    endfunction

    // ENABLE
    initial enabled_at = 0.0;

    always @(posedge en)
        enabled_at = $realtime;

    // ANALOG STATE
    // Advanced every STEP_NS. The mean square is averaged over one carrier period
    // (AVERAGE_NS), its law passes a lag of LAG_NS, and the step follows that over
    // RISE_NS going up and FALL_NS coming down. Once ready is up the comparator decides every cycle, and its
    // kickback moves sq against vth by KICK_V.
    localparam real AVERAGE_NS = 0.4;

    initial begin
        bias_ok = 1'b0;
        mean_square = 0.0;
        lagged = 0.0;
        step = 0.0;
        rep = 0.0;
        sq = 0.0;
        vth = 0.0;
        forever begin
            #(STEP_NS);
            bias_ok = en && $realtime - enabled_at >= BIAS_OK_NS;
            rep = en ? settling($realtime - enabled_at, REP_V) : 0.0;
            mean_square = mean_square + (in * in - mean_square) * STEP_NS / AVERAGE_NS;
            lagged = lagged + (squarer_step(mean_square) - lagged) * STEP_NS / LAG_NS;
            if (lagged >= step)
                step = step + (lagged - step) * STEP_NS / RISE_NS;
            else
                step = step + (lagged - step) * STEP_NS / FALL_NS;
            sq = (en ? settling($realtime - enabled_at, REP_V + REST_V + OFFSET_MV * 1e-3) : 0.0)
                 + (ready ? KICK_V : 0.0) + step;
            vth = threshold(code, rep);
        end
    end

    // COMPARATOR
    // The enable is latched while clk is low, as in the StrongARM's gate. The SR latch
    // holds the last decision, and cmp_clr resets it.
    logic enable_latched;
    integer seed = SEED;

    always @(negedge clk)
        enable_latched <= cmp_en;

    always @(posedge clk)
        if (enable_latched && !cmp_clr)
            cmp <= #(COMP_DELAY_NS)
                sq - vth + NOISE_MV * 1e-3 * $dist_normal(seed, 0, 1000000) * 1e-6 > COMP_OFFSET_V;

    always @(posedge cmp_clr)
        cmp <= 1'b0;

    initial cmp = 1'b0;

    // CALIBRATION LOGIC
    wsq_cal u_cal (
        .clk     (clk),
        .en_int  (en),
        .bias_ok (bias_ok),
        .margin  (margin),
        .cmp     (cmp),
        .code    (code),
        .cmp_en  (cmp_en),
        .cmp_clr (cmp_clr),
        .detect  (detect),
        .ready   (ready),
        .cal_err (cal_err)
    );

endmodule
