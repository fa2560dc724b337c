// Clock entry: the pin clk through a static NAND with the internal enable, then an inverter.
`timescale 1ns / 1ps
module wsq_clkin (
    input  logic clk,
    input  logic en,
    output logic gclk
);

`ifdef SYNTHESIS
    logic clk_n;

    // Both cells are kept by the flow, and the NAND is the first cell on clk, so that
    // with en low nothing in the logic toggles and no cell on clk draws switching current.
    (* keep *) sky130_fd_sc_hd__nand2_1 u_nand (
        .A (clk),
        .B (en),
        .Y (clk_n)
    );

    (* keep *) sky130_fd_sc_hd__clkinv_2 u_inv (
        .A (clk_n),
        .Y (gclk)
    );
`else
    assign gclk = clk & en;
`endif

endmodule
