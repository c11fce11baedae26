// ----------------------------------------------------------------------
// ilcm_logic.sv  start-up, band search, lock and register bus
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module ilcm_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       win_hi,
    input  logic       win_lo,
    input  logic       pwin,
    input  logic       fbt,
    input  logic [7:0] bus_addr,
    input  logic [7:0] bus_wdata,
    input  logic       bus_write,
    input  logic       bus_read,
    output logic [7:0] bus_rdata,
    output logic       bias_en,
    output logic [4:0] band,
    output logic [1:0] nsel,
    output logic       inj_en,
    output logic       cp_en,
    output logic       cp_hi,
    output logic       preset,
    output logic       lock,
    output logic       lol_event
);

    // ------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------

    localparam logic [7:0]  IDENT           = 8'h1C;
    localparam logic [15:0] BIAS_CYCLES     = 16'd100;
    localparam logic [15:0] PRESET_CYCLES   = 16'd5;
    localparam logic [15:0] RESETTLE_CYCLES = 16'd64;
    localparam logic [2:0]  LOSS_CYCLES     = 3'd4;

    localparam logic [7:0] ADDR_IDENT      = 8'h00;
    localparam logic [7:0] ADDR_CONTROL    = 8'h01;
    localparam logic [7:0] ADDR_STATUS     = 8'h02;
    localparam logic [7:0] ADDR_BAND       = 8'h03;
    localparam logic [7:0] ADDR_BAND_SET   = 8'h04;
    localparam logic [7:0] ADDR_TRIAL_WAIT = 8'h05;
    localparam logic [7:0] ADDR_LOCK_COUNT = 8'h06;
    localparam logic [7:0] ADDR_FADE_STEP  = 8'h07;
    localparam logic [7:0] ADDR_TIMEOUT    = 8'h08;
    localparam logic [7:0] ADDR_LOL_COUNT  = 8'h09;
    localparam logic [7:0] ADDR_ERROR      = 8'h0A;

    typedef enum logic [3:0] {
        IDLE   = 4'd0,
        BIAS   = 4'd1,
        PRESET = 4'd2,
        TRIAL  = 4'd3,
        TRACK  = 4'd4,
        INJECT = 4'd5,
        LOCKED = 4'd6,
        FADE   = 4'd7,
        FAIL   = 4'd8
    } state_t;

    // ------------------------------------------------------------------
    // Reset and input synchronisers
    // ------------------------------------------------------------------

    logic rst_sync_n;
    logic win_hi_s, win_lo_s, pwin_s, fbt_s;

    ilcm_reset_sync reset_sync (.clk, .rst_n, .rst_sync_n);

    ilcm_sync #(.FALLING(1'b0)) sync_win_hi (.clk, .rst_n(rst_sync_n), .d(win_hi), .q(win_hi_s));
    ilcm_sync #(.FALLING(1'b0)) sync_win_lo (.clk, .rst_n(rst_sync_n), .d(win_lo), .q(win_lo_s));

    // pwin and fbt are held by the analog side through the falling edge
    ilcm_sync #(.FALLING(1'b1)) sync_pwin (.clk, .rst_n(rst_sync_n), .d(pwin), .q(pwin_s));
    ilcm_sync #(.FALLING(1'b1)) sync_fbt  (.clk, .rst_n(rst_sync_n), .d(fbt),  .q(fbt_s));

    // ------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------

    logic       enable, inj_override, inj_value, band_override;
    logic [1:0] nsel_reg;
    logic [4:0] band_set;
    logic [7:0] trial_wait, lock_count, fade_step, timeout;
    logic [7:0] lol_count;
    logic       lol_sticky, search_fail, timed_out;
    logic       error_nsel, error_address;
    logic       start;

    state_t     state;
    logic [4:0] band_code;

    wire write_control = bus_write && bus_addr == ADDR_CONTROL;
    wire write_status  = bus_write && bus_addr == ADDR_STATUS;
    wire write_error   = bus_write && bus_addr == ADDR_ERROR;
    wire write_lol     = bus_write && bus_addr == ADDR_LOL_COUNT;

    logic mapped;
    always_comb
        case (bus_addr)
            ADDR_IDENT, ADDR_CONTROL, ADDR_STATUS, ADDR_BAND, ADDR_BAND_SET,
            ADDR_TRIAL_WAIT, ADDR_LOCK_COUNT, ADDR_FADE_STEP, ADDR_TIMEOUT,
            ADDR_LOL_COUNT, ADDR_ERROR: mapped = 1'b1;
            default:                    mapped = 1'b0;
        endcase

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            enable        <= 1'b0;
            start         <= 1'b0;
            nsel_reg      <= 2'b10;
            inj_override  <= 1'b0;
            inj_value     <= 1'b0;
            band_override <= 1'b0;
            band_set      <= 5'd16;
            trial_wait    <= 8'd125;
            lock_count    <= 8'd32;
            fade_step     <= 8'd8;
            timeout       <= 8'd12;
            error_nsel    <= 1'b0;
            error_address <= 1'b0;
        end else begin
            start <= write_control && bus_wdata[0] && bus_wdata[1];

            if (write_control) begin
                enable        <= bus_wdata[0];
                inj_override  <= bus_wdata[4];
                inj_value     <= bus_wdata[5];
                band_override <= bus_wdata[6];

                // N 12, 14 and 16 only; the divider has no fourth ratio
                if (bus_wdata[3:2] == 2'b11) error_nsel <= 1'b1;
                else                         nsel_reg   <= bus_wdata[3:2];
            end

            if (bus_write)
                case (bus_addr)
                    ADDR_BAND_SET:   band_set   <= bus_wdata[4:0];
                    ADDR_TRIAL_WAIT: trial_wait <= bus_wdata;
                    ADDR_LOCK_COUNT: lock_count <= bus_wdata;
                    ADDR_FADE_STEP:  fade_step  <= bus_wdata;
                    ADDR_TIMEOUT:    timeout    <= bus_wdata;
                    default: ;
                endcase

            // Error flags, write one to clear
            if (write_error && bus_wdata[0]) error_nsel    <= 1'b0;
            if (write_error && bus_wdata[1]) error_address <= 1'b0;
            if ((bus_write || bus_read) && !mapped) error_address <= 1'b1;
        end

    // ------------------------------------------------------------------
    // Read port
    // ------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n)
            bus_rdata <= 8'h00;
        else if (bus_read)
            case (bus_addr)
                ADDR_IDENT:      bus_rdata <= IDENT;
                ADDR_CONTROL:    bus_rdata <= {1'b0, band_override, inj_value, inj_override, nsel_reg, 1'b0, enable};
                ADDR_STATUS:     bus_rdata <= {timed_out, search_fail, lol_sticky, lock, state};
                ADDR_BAND:       bus_rdata <= {3'b000, band};
                ADDR_BAND_SET:   bus_rdata <= {3'b000, band_set};
                ADDR_TRIAL_WAIT: bus_rdata <= trial_wait;
                ADDR_LOCK_COUNT: bus_rdata <= lock_count;
                ADDR_FADE_STEP:  bus_rdata <= fade_step;
                ADDR_TIMEOUT:    bus_rdata <= timeout;
                ADDR_LOL_COUNT:  bus_rdata <= lol_count;
                ADDR_ERROR:      bus_rdata <= {6'b000000, error_address, error_nsel};
                default:         bus_rdata <= 8'h00;
            endcase

    // ------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------

    logic [15:0] timer;
    logic [4:0]  search_bit;
    logic [7:0]  in_window;
    logic [2:0]  out_window;
    logic        fbt_last;
    logic [15:0] lock_timer;

    // Fade of a drift step
    logic [4:0]  band_target;
    logic [7:0]  duty;
    logic [7:0]  accumulator;
    logic        ramp_done;
    logic        dither_new;

    wire trial_done  = timer == 16'd0;
    wire lockable    = !win_hi_s && !win_lo_s;
    wire too_slow    = win_hi_s;
    wire fbt_missed  = fbt_s == fbt_last;
    wire end_trip    = band_override ? (win_hi_s || win_lo_s)
                                     : (win_hi_s && band_code == 5'd31) || (win_lo_s && band_code == 5'd0);
    wire step_up     = !band_override && win_hi_s && band_code != 5'd31;
    wire step_down   = !band_override && win_lo_s && band_code != 5'd0;
    wire out_limit   = pwin_s && out_window == LOSS_CYCLES - 3'd1;
    wire loss        = state == LOCKED && (out_limit || fbt_missed || end_trip);
    wire lock_count_reached = in_window + 8'd1 >= lock_count;
    wire [7:0] fade_reload  = fade_step == 8'd0 ? 8'd0 : fade_step - 8'd1;

    wire injecting = state == INJECT || state == LOCKED || state == FADE;
    wire pumping   = injecting || state == PRESET || state == TRIAL || state == TRACK;
    wire locked    = state == LOCKED || state == FADE;

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            state       <= IDLE;
            timer       <= 16'd0;
            band_code   <= 5'd16;
            search_bit  <= 5'b10000;
            in_window   <= 8'd0;
            out_window  <= 3'd0;
            fbt_last    <= 1'b0;
            search_fail <= 1'b0;
            lol_sticky  <= 1'b0;
            band_target <= 5'd16;
            duty        <= 8'd0;
            accumulator <= 8'd0;
            ramp_done   <= 1'b0;
        end else begin
            fbt_last <= fbt_s;
            if (timer != 16'd0) timer <= timer - 16'd1;

            if (write_status && bus_wdata[5]) lol_sticky <= 1'b0;
            if (loss)                         lol_sticky <= 1'b1;

            if (!enable)
                state <= IDLE;
            else if (start) begin
                state       <= BIAS;
                timer       <= BIAS_CYCLES - 16'd1;
                search_fail <= 1'b0;
            end else
                case (state)
                    IDLE: ;

                    BIAS:
                        if (timer == 16'd0) begin
                            in_window  <= 8'd0;
                            out_window <= 3'd0;
                            if (band_override) begin
                                band_code <= band_set;
                                state     <= TRACK;
                            end else begin
                                band_code  <= 5'b10000;
                                search_bit <= 5'b10000;
                                state      <= PRESET;
                                timer      <= PRESET_CYCLES - 16'd1;
                            end
                        end

                    PRESET:
                        if (timer == 16'd0) begin
                            state <= TRIAL;
                            timer <= {8'd0, trial_wait};
                        end

                    // Successive approximation, then one confirming trial
                    TRIAL:
                        if (trial_done) begin
                            if (lockable) begin
                                state     <= TRACK;
                                in_window <= 8'd0;
                            end else if (search_bit == 5'b00000) begin
                                state       <= FAIL;
                                search_fail <= 1'b1;
                            end else begin
                                band_code  <= (too_slow ? band_code : band_code & ~search_bit) | (search_bit >> 1);
                                search_bit <= search_bit >> 1;
                                state      <= PRESET;
                                timer      <= PRESET_CYCLES - 16'd1;
                            end
                        end

                    TRACK:
                        if (pwin_s)
                            in_window <= 8'd0;
                        else if (lock_count_reached) begin
                            state      <= INJECT;
                            in_window  <= 8'd0;
                            out_window <= 3'd0;
                        end else
                            in_window <= in_window + 8'd1;

                    INJECT:
                        if (pwin_s) begin
                            in_window  <= 8'd0;
                            out_window <= out_window + 3'd1;
                            if (out_limit) begin
                                state     <= TRACK;
                                in_window <= 8'd0;
                            end
                        end else begin
                            out_window <= 3'd0;
                            if (lock_count_reached) begin
                                state     <= LOCKED;
                                in_window <= 8'd0;
                            end else
                                in_window <= in_window + 8'd1;
                        end

                    LOCKED: begin
                        out_window <= pwin_s ? out_window + 3'd1 : 3'd0;
                        if (end_trip) begin
                            band_code  <= 5'b10000;
                            search_bit <= 5'b10000;
                            state      <= PRESET;
                            timer      <= PRESET_CYCLES - 16'd1;
                        end else if (out_limit || fbt_missed) begin
                            state      <= TRACK;
                            in_window  <= 8'd0;
                            out_window <= 3'd0;
                        end else if (step_up || step_down) begin
                            state       <= FADE;
                            band_target <= step_up ? band_code + 5'd1 : band_code - 5'd1;
                            duty        <= 8'd0;
                            accumulator <= 8'd0;
                            ramp_done   <= 1'b0;
                            timer       <= {8'd0, fade_reload};
                        end
                    end

                    // Duty ramp of the new band, then a resettle with the
                    // loss-of-lock checks masked
                    FADE: begin
                        accumulator <= accumulator + duty;
                        if (timer == 16'd0) begin
                            if (ramp_done) begin
                                state      <= LOCKED;
                                out_window <= 3'd0;
                            end else if (duty == 8'hFF) begin
                                band_code <= band_target;
                                ramp_done <= 1'b1;
                                timer     <= RESETTLE_CYCLES - 16'd1;
                            end else begin
                                duty  <= duty + 8'd1;
                                timer <= {8'd0, fade_reload};
                            end
                        end
                    end

                    FAIL: ;

                    default: state <= IDLE;
                endcase
        end

    assign dither_new = state == FADE && !ramp_done && ({1'b0, accumulator} + {1'b0, duty} >= 9'd256);

    // ------------------------------------------------------------------
    // Lock time-out and loss-of-lock count
    // ------------------------------------------------------------------

    wire acquiring = state == BIAS || state == PRESET || state == TRIAL || state == TRACK || state == INJECT;

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            lock_timer <= 16'd0;
            timed_out  <= 1'b0;
        end else begin
            if (!acquiring || start)
                lock_timer <= 16'd0;
            else if (lock_timer != 16'hFFFF)
                lock_timer <= lock_timer + 16'd1;

            if (acquiring && lock_timer[15:8] == timeout && timeout != 8'd0) timed_out <= 1'b1;
            if (write_status && bus_wdata[7])                                timed_out <= 1'b0;
        end

    wire lol_now = locked && pwin_s || loss;

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n)
            lol_count <= 8'd0;
        else if (write_lol)
            lol_count <= 8'd0;
        else if (lol_now && lol_count != 8'hFF)
            lol_count <= lol_count + 8'd1;

    // ------------------------------------------------------------------
    // Outputs, registered so the analog lines never see decode glitches
    // ------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            bias_en   <= 1'b0;
            band      <= 5'd16;
            nsel      <= 2'b10;
            inj_en    <= 1'b0;
            cp_en     <= 1'b0;
            cp_hi     <= 1'b0;
            preset    <= 1'b0;
            lock      <= 1'b0;
            lol_event <= 1'b0;
        end else begin
            bias_en   <= state != IDLE;
            band      <= band_override ? band_set : dither_new ? band_target : band_code;
            nsel      <= nsel_reg;
            cp_en     <= pumping;
            preset    <= state == PRESET;
            lock      <= locked && !loss;
            lol_event <= lol_now;
            inj_en    <= inj_override ? inj_value : injecting;
            cp_hi     <= inj_override ? inj_value : injecting;
        end

endmodule
