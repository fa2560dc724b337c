// Calibration logic with one input and one output vector, for co-simulation in ngspice.
`timescale 1ns / 1ps
module wsq_logic (
    input  logic [8:0]  din,      // {cmp, margin[4:0], bias_ok, en_int, clk}
    output logic [10:0] dout      // {cmp_clr, cal_err, ready, detect, cmp_en, code[5:0]}
);

    wsq_cal u_cal (
        .clk     (din[0]),
        .en_int  (din[1]),
        .bias_ok (din[2]),
        .margin  (din[7:3]),
        .cmp     (din[8]),
        .code    (dout[5:0]),
        .cmp_en  (dout[6]),
        .cmp_clr (dout[10]),
        .detect  (dout[7]),
        .ready   (dout[8]),
        .cal_err (dout[9])
    );

endmodule
