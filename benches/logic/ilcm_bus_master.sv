// ----------------------------------------------------------------------
// ilcm_bus_master.sv  register-bus master driven by the bring-up code
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module ilcm_bus_master (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] bus_rdata,
    output logic [7:0] bus_addr,
    output logic [7:0] bus_wdata,
    output logic       bus_write,
    output logic       bus_read,
    output logic       host_done
);

    // The code returns nonzero once its result is printed
    import "DPI-C" function int ilcm_bringup_tick(
        input  int rdata,
        output int address,
        output int wdata,
        output int write,
        output int read
    );

    int unsigned waited;

    initial begin
        waited    = 0;
        bus_addr  = 8'h00;
        bus_wdata = 8'h00;
        bus_write = 1'b0;
        bus_read  = 1'b0;
        host_done = 1'b0;
    end

    // The code starts on the same edge as the scripted host, once the
    // core's reset synchroniser is clear
    always @(posedge clk) begin
        int address, wdata, write, read, done;

        if (!rst_n)
            waited <= 0;
        else if (waited < 4)
            waited <= waited + 1;
        else if (!host_done) begin
            done = ilcm_bringup_tick({24'd0, bus_rdata}, address, wdata, write, read);
            bus_addr  <= address[7:0];
            bus_wdata <= wdata[7:0];
            bus_write <= write[0];
            bus_read  <= read[0];
            host_done <= done != 0;
        end
    end

endmodule
