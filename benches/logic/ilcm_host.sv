// ----------------------------------------------------------------------
// ilcm_host.sv  scripted register-bus host for the logic benches
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module ilcm_host #(
    parameter string SCRIPT = "host.mem",
    parameter int    DEPTH  = 256
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] bus_rdata,
    output logic [7:0] bus_addr,
    output logic [7:0] bus_wdata,
    output logic       bus_write,
    output logic       bus_read,
    output logic       host_rst_n,
    output logic       host_done
);

    // ------------------------------------------------------------------
    // Script
    // ------------------------------------------------------------------

    localparam logic [7:0] OP_END    = 8'h00;
    localparam logic [7:0] OP_WRITE  = 8'h01;
    localparam logic [7:0] OP_CHECK  = 8'h02;
    localparam logic [7:0] OP_POLL   = 8'h03;
    localparam logic [7:0] OP_WAIT   = 8'h04;
    localparam logic [7:0] OP_PRINT  = 8'h05;
    localparam logic [7:0] OP_RESET  = 8'h06;
    localparam logic [7:0] OP_CYCLES = 8'h07;

    logic [63:0] script [0:DEPTH-1];

    // Unwritten words hold an invalid operation, so a missing or short
    // script ends in a failure rather than a silent pass
    initial begin
        for (int i = 0; i < DEPTH; i++) script[i] = {8'hFF, 56'd0};
        $readmemh(SCRIPT, script);
    end

    // ------------------------------------------------------------------
    // Host state
    // ------------------------------------------------------------------

    typedef enum logic [2:0] {
        START   = 3'd6,
        FETCH   = 3'd0,
        RELEASE = 3'd1,
        READ    = 3'd2,
        SAMPLE  = 3'd3,
        WAIT    = 3'd4,
        DONE    = 3'd5
    } step_t;

    step_t       step;
    int unsigned pc, failures, checks, cycle, waited;
    logic [63:0] word;

    wire [7:0]  op    = word[63:56];
    wire [7:0]  addr  = word[55:48];
    wire [7:0]  data  = word[47:40];
    wire [7:0]  mask  = word[39:32];
    wire [31:0] count = word[31:0];

    initial begin
        step       = START;
        pc         = 0;
        failures   = 0;
        checks     = 0;
        cycle      = 0;
        waited     = 0;
        word       = '0;
        bus_addr   = 8'h00;
        bus_wdata  = 8'h00;
        bus_write  = 1'b0;
        bus_read   = 1'b0;
        host_rst_n = 1'b1;
        host_done  = 1'b0;
    end

    // ------------------------------------------------------------------
    // Interpreter
    // ------------------------------------------------------------------

    always @(posedge clk) begin
        cycle <= cycle + 1;

        case (step)
            // The script starts once the core's reset synchroniser is clear
            START: begin
                waited <= rst_n ? waited + 1 : 0;
                if (rst_n && waited >= 3) step <= FETCH;
            end

            FETCH: begin
                word <= script[pc];
                case (script[pc][63:56])
                    OP_END: begin
                        $display("host_checks = %0d", checks);
                        $display("host_failures = %0d", failures);
                        $display("host_cycles = %0d", cycle);
                        $fflush();
                        host_done <= 1'b1;
                        step      <= DONE;
                    end

                    OP_WRITE: begin
                        bus_addr  <= script[pc][55:48];
                        bus_wdata <= script[pc][47:40];
                        bus_write <= 1'b1;
                        step      <= RELEASE;
                    end

                    OP_CHECK, OP_POLL, OP_PRINT: begin
                        bus_addr <= script[pc][55:48];
                        bus_read <= 1'b1;
                        waited   <= 0;
                        step     <= READ;
                    end

                    OP_WAIT: begin
                        waited <= 0;
                        step   <= WAIT;
                    end

                    OP_RESET: begin
                        host_rst_n <= 1'b0;
                        waited     <= 0;
                        step       <= WAIT;
                    end

                    OP_CYCLES: begin
                        $display("cycles%0d = %0d", script[pc][47:40], cycle);
                        pc <= pc + 1;
                    end

                    default: begin
                        $display("host: invalid operation %h at word %0d", script[pc][63:56], pc);
                        $display("host_checks = %0d", checks);
                        $display("host_failures = %0d", failures + 1);
                        $display("host_cycles = %0d", cycle);
                        $fflush();
                        failures  <= failures + 1;
                        host_done <= 1'b1;
                        step      <= DONE;
                    end
                endcase
            end

            RELEASE: begin
                bus_write <= 1'b0;
                pc        <= pc + 1;
                step      <= FETCH;
            end

            // The core registers bus_rdata on the edge after bus_read
            READ: begin
                bus_read <= 1'b0;
                waited   <= waited + 1;
                step     <= SAMPLE;
            end

            SAMPLE: begin
                waited <= waited + 1;
                case (op)
                    OP_CHECK: begin
                        checks <= checks + 1;
                        if ((bus_rdata & mask) != (data & mask)) begin
                            failures <= failures + 1;
                            $display("host: word %0d read %h from %h, expected %h under mask %h",
                                     pc, bus_rdata, addr, data, mask);
                        end
                        pc   <= pc + 1;
                        step <= FETCH;
                    end

                    OP_POLL:
                        if ((bus_rdata & mask) == (data & mask)) begin
                            checks <= checks + 1;
                            pc     <= pc + 1;
                            step   <= FETCH;
                        end else if (waited + 1 >= count) begin
                            checks   <= checks + 1;
                            failures <= failures + 1;
                            $display("host: word %0d polled %h for %0d cycles, last %h, expected %h under mask %h",
                                     pc, addr, count, bus_rdata, data, mask);
                            pc   <= pc + 1;
                            step <= FETCH;
                        end else begin
                            bus_read <= 1'b1;
                            step     <= READ;
                        end

                    default: begin
                        $display("read%0d = %0d", data, bus_rdata);
                        $fflush();
                        pc   <= pc + 1;
                        step <= FETCH;
                    end
                endcase
            end

            WAIT: begin
                waited <= waited + 1;
                if (waited + 1 >= count) begin
                    host_rst_n <= 1'b1;
                    pc         <= pc + 1;
                    step       <= FETCH;
                end
            end

            DONE: ;

            default: step <= DONE;
        endcase
    end

endmodule
