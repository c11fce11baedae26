// ----------------------------------------------------------------------
// ilcm_bringup_cosim.sv  logic core and bring-up bus master for d_cosim
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

// Same vectors as ilcm_cosim, so one set of bridges places either
module ilcm_bringup_cosim (
    input  logic [7:0]  in,
    output logic [15:0] out
);

    logic       clk, rst_n, host_done;
    logic [7:0] bus_addr, bus_wdata, bus_rdata;
    logic       bus_write, bus_read;
    logic       bias_en, inj_en, cp_en, cp_hi, preset, lock, lol_event;
    logic [4:0] band;
    logic [1:0] nsel;

    assign clk   = in[0];
    assign rst_n = in[1];

    ilcm_logic core (
        .clk, .rst_n,
        .win_hi(in[2]), .win_lo(in[3]), .pwin(in[4]), .fbt(in[5]),
        .bus_addr, .bus_wdata, .bus_write, .bus_read, .bus_rdata,
        .bias_en, .band, .nsel, .inj_en, .cp_en, .cp_hi, .preset,
        .lock, .lol_event
    );

    ilcm_bus_master master (
        .clk, .rst_n, .bus_rdata, .bus_addr, .bus_wdata, .bus_write, .bus_read,
        .host_done
    );

    assign out = {host_done, core.search_fail, lol_event, lock, preset, cp_hi,
                  cp_en, inj_en, nsel, band, bias_en};

endmodule
