// ----------------------------------------------------------------------
// ilcm_sync.sv  two-flop synchroniser for an asynchronous flag
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module ilcm_sync #(
    parameter bit FALLING = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);

    logic first;

    generate
        if (FALLING) begin : falling_edge
            always_ff @(negedge clk or negedge rst_n)
                if (!rst_n) {q, first} <= 2'b00;
                else        {q, first} <= {first, d};
        end else begin : rising_edge
            always_ff @(posedge clk or negedge rst_n)
                if (!rst_n) {q, first} <= 2'b00;
                else        {q, first} <= {first, d};
        end
    endgenerate

endmodule
