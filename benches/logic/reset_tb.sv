// ----------------------------------------------------------------------
// reset_tb.sv  unknown outputs of ilcm_logic after reset
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    logic       clk, rst_n;
    logic [7:0] bus_addr, bus_wdata, bus_rdata;
    logic       bus_write, bus_read;
    logic       bias_en, inj_en, cp_en, cp_hi, preset, lock, lol_event;
    logic [4:0] band;
    logic [1:0] nsel;

    ilcm_logic dut (
        .clk, .rst_n,
        .win_hi(1'b0), .win_lo(1'b0), .pwin(1'b0), .fbt(1'b0),
        .bus_addr, .bus_wdata, .bus_write, .bus_read, .bus_rdata,
        .bias_en, .band, .nsel, .inj_en, .cp_en, .cp_hi, .preset,
        .lock, .lol_event
    );

    wire [25:0] outputs = {bus_rdata, bias_en, band, nsel, inj_en, cp_en,
                           cp_hi, preset, lock, lol_event};

    logic [25:0] unknown;

    task automatic sample;
        for (int i = 0; i < 26; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
    endtask

    always #10 clk = !clk;

    initial begin
        clk       = 1'b0;
        rst_n     = 1'b0;
        bus_addr  = 8'h00;
        bus_wdata = 8'h00;
        bus_write = 1'b0;
        bus_read  = 1'b0;
        unknown   = '0;

        // Reset held over four edges, then released between edges; an
        // output is counted if it is unknown in reset or after the read
        repeat (4) @(posedge clk);
        #5 sample();
        rst_n = 1'b1;
        repeat (4) @(posedge clk);

        // Read of a mapped register (status)
        bus_addr <= 8'h02;
        bus_read <= 1'b1;
        @(posedge clk);
        bus_read <= 1'b0;
        repeat (2) @(posedge clk);
        #1 sample();

        $display("reset_status = %0d", bus_rdata);
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
