// Threshold calibration search and detect gating for the wensquelch squelch.
`timescale 1ns / 1ps
module wsq_cal (
    input  logic       clk,
    input  logic       en_int,
    input  logic       bias_ok,
    input  logic [4:0] margin,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       cmp_en,
    output logic       cmp_clr,
    output logic       detect,
    output logic       ready,
    output logic       cal_err
);

    localparam int WAIT_TICKS = 4;    // ring periods after the first tick
    localparam int STEPS = 6;

    // CLOCK ENTRY
    logic clk_logic;

    wsq_clkin u_clk_in (
        .clk  (clk),
        .en   (en_int),
        .gclk (clk_logic)
    );

    // RESET SYNCHRONISER
    // Asserted at once when en_int or bias_ok falls, released on the second edge.
    logic arst_n;
    logic [1:0] rst_sync;
    logic rst_n;

    assign arst_n = en_int & bias_ok;

    always_ff @(posedge clk_logic or negedge arst_n)
        if (!arst_n) rst_sync <= 2'b00;
        else         rst_sync <= {rst_sync[0], 1'b1};

    assign rst_n = rst_sync[1];

    // SEARCH CLOCK
    // clk divided by two: the gate passes every other edge while ready is low, so the
    // ring and the search registers stop once listening. ready changes only on a
    // search edge, where phase falls, so the gate takes it two edges later.
    logic phase;
    logic search_clk;

    always_ff @(posedge clk_logic or negedge rst_n)
        if (!rst_n) phase <= 1'b0;
        else        phase <= ~phase;

    wsq_clkgate u_search_gate (
        .clk  (clk_logic),
        .en   (phase & ~ready),
        .gclk (search_clk)
    );

    // STEP RING
    // Four-stage Johnson ring on the search clock: eight states, one step every 16
    // cycles of clk. tick is decoded from state 7 into a flop, so it is high in state
    // 0. It stays low in the state 0 that follows reset, so the wait counts one tick
    // fewer.
    logic [3:0] ring;
    logic tick;

    always_ff @(posedge search_clk or negedge rst_n)
        if (!rst_n) begin
            ring <= 4'h0;
            tick <= 1'b0;
        end else begin
            ring <= {ring[2:0], ~ring[3]};
            tick <= ~ring[2] & ring[3];
        end

    // STEP CLOCK GATE
    // The search registers are clocked only on the search edge that ends a tick.
    logic step_clk;

    wsq_clkgate u_step_gate (
        .clk  (search_clk),
        .en   (tick),
        .gclk (step_clk)
    );

    // WAIT, STEP INDEX AND SEARCH
    // All of these move only on step_clk, once in eight search cycles.
    localparam logic [1:0] WAIT = 2'd0, SEARCH = 2'd1, FINAL = 2'd2, LISTEN = 2'd3;

    logic [1:0] state;
    logic       searching;        // state is SEARCH or FINAL
    logic [2:0] count;            // wait ticks, then search steps
    logic [5:0] trial;            // code under test
    logic [5:0] result;           // highest code that still fires
    logic [5:0] bit_mask;
    logic [5:0] found;
    logic [6:0] sum_fired;        // final code if the last decision fires
    logic [6:0] sum_quiet;        // final code if it does not
    logic [5:0] final_code;
    logic       final_error;

    // Code 0 is never tested, so a comparator that stops at every code reads as code 1.
    assign bit_mask = 6'b100000 >> count;
    assign found    = cmp ? trial : result;

    // Both sums are ready a step ahead from trial and result, so the last decision
    // only selects one and the path from cmp to the code register is a multiplexer.
    // cal_err marks a search that left the string at either end or a saturated sum.
    assign sum_fired   = {1'b0, trial} + 7'd1 + {2'b00, margin};
    assign sum_quiet   = {1'b0, result} + 7'd1 + {2'b00, margin};
    assign final_code  = cmp ? (sum_fired[6] ? 6'd63 : sum_fired[5:0])
                             : (sum_quiet[6] ? 6'd63 : sum_quiet[5:0]);
    assign final_error = cmp ? (trial == 6'd63) | sum_fired[6]
                             : (result == 6'd0) | sum_quiet[6];

    logic [1:0] state_next;
    logic       searching_next;
    logic [2:0] count_next;
    logic [5:0] trial_next;
    logic [5:0] result_next;
    logic [5:0] code_next;
    logic       ready_next;
    logic       cal_err_next;

    always_comb begin
        state_next     = state;
        searching_next = searching;
        count_next     = count;
        trial_next     = trial;
        result_next    = result;
        code_next      = code;
        ready_next     = ready;
        cal_err_next   = cal_err;
        case (state)
            WAIT:
                if (count == 3'(WAIT_TICKS)) begin
                    state_next     = SEARCH;
                    searching_next = 1'b1;
                    count_next     = '0;
                    trial_next     = 6'b100000;
                    code_next      = 6'b100000;
                end else begin
                    count_next = count + 3'd1;
                end

            SEARCH:
                if (count == 3'(STEPS - 1)) begin
                    state_next   = FINAL;
                    result_next  = found;
                    code_next    = final_code;
                    cal_err_next = final_error;
                end else begin
                    result_next = found;
                    trial_next  = found | (bit_mask >> 1);
                    code_next   = found | (bit_mask >> 1);
                    count_next  = count + 3'd1;
                end

            // The comparator latch still holds the last search decision, so ready
            // waits one step for a fresh decision at the final code.
            FINAL: begin
                state_next     = LISTEN;
                searching_next = 1'b0;
                ready_next     = 1'b1;
            end

            default: ;
        endcase
    end

    always_ff @(posedge step_clk or negedge rst_n)
        if (!rst_n) begin
            state     <= WAIT;
            searching <= 1'b0;
            count     <= '0;
            trial     <= '0;
            result    <= '0;
            code      <= '0;
            ready     <= 1'b0;
            cal_err   <= 1'b0;
        end else begin
            state     <= state_next;
            searching <= searching_next;
            count     <= count_next;
            trial     <= trial_next;
            result    <= result_next;
            code      <= code_next;
            ready     <= ready_next;
            cal_err   <= cal_err_next;
        end

    // COMPARATOR ENABLE AND CLEAR
    // cmp_en is high in state 7, which asks for decisions on the two edges of clk that
    // follow it, or on the two after those when the tree comes late at ss. The last one
    // still falls before the tick that takes it, and of two at least one is taken
    // whole. It rises again on the step edge that ends the final step, as ready does,
    // and stays high while listening, since the search clock then stops. The latch is
    // cleared in states 2 to 4 of the final step, well before its decisions, so a
    // decision that does not resolve reads as quiet. The decode of the clear leaves
    // out state 0, the last one before the search clock stops, so the clear is low
    // from then on.
    always_ff @(posedge search_clk or negedge rst_n)
        if (!rst_n) begin
            cmp_en  <= 1'b0;
            cmp_clr <= 1'b1;
        end else begin
            cmp_en  <= searching & ~ring[1] & ring[2] | state == FINAL & ~ring[0] & ~ring[3];
            cmp_clr <= state == FINAL & ring[0] & ~ring[3];
        end

    // A part trimmed to an end of the string can sit above its own threshold on a quiet
    // input, so detect stays low while cal_err is high.
    assign detect = cmp & ready & ~cal_err;

endmodule
