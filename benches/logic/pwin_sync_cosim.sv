// ----------------------------------------------------------------------
// pwin_sync_cosim.sv  pwin synchroniser alone for d_cosim
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

// One input and one output vector, because vlnggen reorders ports
module pwin_sync_cosim (
    input  logic [2:0] in,
    output logic [0:0] out
);

    // The same instance as sync_pwin in ilcm_logic
    ilcm_sync #(.FALLING(1'b1)) sync_pwin (
        .clk(in[0]), .rst_n(in[1]), .d(in[2]), .q(out[0])
    );

endmodule
