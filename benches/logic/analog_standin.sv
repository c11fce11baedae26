// ----------------------------------------------------------------------
// analog_standin.sv  window and phase flags by band, for unit tests
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module analog_standin (
    input  logic       clk,
    input  logic [4:0] band,
    input  logic       cp_en,
    input  logic       preset,
    input  int         band_low,
    input  int         band_high,
    input  logic       pwin_force,
    output logic       win_hi,
    output logic       win_lo,
    output logic       pwin,
    output logic       fbt
);

    // vcp leaves the window some cycles after the preset is released
    int unsigned run;

    initial begin
        run = 0;
        fbt = 1'b0;
    end

    always @(posedge clk) begin
        run <= (preset || !cp_en) ? 0 : run + 1;
        fbt <= #3 !fbt;
    end

    assign win_hi = run > 20 && int'(band) < band_low;
    assign win_lo = run > 20 && int'(band) > band_high;
    assign pwin   = pwin_force;

endmodule
