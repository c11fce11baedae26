// ----------------------------------------------------------------------
// unit_tb.sv  ilcm_cosim around the analog stand-in
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module unit_tb;

    localparam int CYCLE_LIMIT = 50000;

    logic        clk, rst_n, pwin_force;
    logic [7:0]  in;
    logic [15:0] out;
    logic        win_hi, win_lo, pwin, fbt;
    int          band_low, band_high, pwin_from, shift_at, cycles;

    ilcm_cosim dut (.in, .out);

    analog_standin analog (
        .clk, .band(out[5:1]), .cp_en(out[9]), .preset(out[11]),
        .band_low, .band_high, .pwin_force, .win_hi, .win_lo, .pwin, .fbt
    );

    assign in = {2'b00, fbt, pwin, win_lo, win_hi, rst_n, clk};

    initial begin
        if (!$value$plusargs("band_low=%d", band_low))   band_low  = 0;
        if (!$value$plusargs("band_high=%d", band_high)) band_high = 31;
        if (!$value$plusargs("pwin_from=%d", pwin_from)) pwin_from = -1;
        if (!$value$plusargs("shift_at=%d", shift_at))   shift_at  = -1;
        clk        = 1'b0;
        rst_n      = 1'b0;
        pwin_force = 1'b0;
        cycles     = 0;
        #105 rst_n = 1'b1;
    end

    always #10 clk = !clk;

    always @(posedge clk) begin
        cycles <= cycles + 1;
        if (pwin_from >= 0 && cycles >= pwin_from && cycles < pwin_from + 10) pwin_force <= 1'b1;
        else                                                              pwin_force <= 1'b0;
        // Drift: the lockable range moves up one band
        if (cycles == shift_at) begin
            band_low  <= band_low + 1;
            band_high <= band_high + 1;
        end

        if (out[15]) begin
            $display("unit_lol_events = %0d", dut.core.lol_count);
            $finish;
        end
        if (cycles >= CYCLE_LIMIT) begin
            $display("unit_timeout = 1");
            $finish;
        end
    end

endmodule
