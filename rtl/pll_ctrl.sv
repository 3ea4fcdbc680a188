// pll16g loop controller

module pll_ctrl (
    input  logic       ref_clk,
    input  logic       fb,
    input  logic       rst_n,
    input  logic       vt_hi,
    input  logic       vt_lo,
    output logic       clk125,
    input  logic [2:0] bus_addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0] bus_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic       bus_write,
    input  logic       bus_read,
    output logic [7:0] bus_rdata,
    output logic       bus_error,
    output logic [4:0] bank,
    output logic       pd_n,
    output logic       win_en,
    output logic       cp_en,
    output logic       force_down,
    output logic       vt_preset,
    output logic [1:0] cp_trim,
    output logic       lock,
    output logic       lol
);

    typedef enum logic [2:0] {
        OFF       = 3'd0,
        POWER_UP  = 3'd1,
        CALIBRATE = 3'd2,
        ACQUIRE   = 3'd3,
        LOCKED    = 3'd4,
        FAILED    = 3'd5
    } state_t;

    typedef enum logic [1:0] {
        PRESET = 2'd0,
        SETTLE = 2'd1,
        COUNT  = 2'd2
    } search_phase_t;

    localparam logic [2:0] ADDR_CTRL    = 3'h0;
    localparam logic [2:0] ADDR_STATUS  = 3'h1;
    localparam logic [2:0] ADDR_BAND    = 3'h2;
    localparam logic [2:0] ADDR_CP_TRIM = 3'h3;
    localparam logic [2:0] ADDR_SEARCH  = 3'h4;

    localparam logic [4:0] MIDDLE_CODE = 5'd16;
    localparam logic [3:0] COUNTS_IN_LOCK = 4'd4;

    localparam int POWER_UP_CYCLES = 512;
    localparam int ACQUIRE_QUIET_CYCLES = 256;
    localparam int ACQUIRE_TIMEOUT_CYCLES = 1024;
    localparam int TRACK_RUN_CYCLES = 64;
    localparam int TRACK_HOLD_CYCLES = 512;

    // Wait 64 cycles (512 ns) on every entry to calibration before the first trial. The preset
    // switch pulls the filter input at once, but C1 follows through R1 with about 260 ns, and
    // the wait brings vtune within about 15 mV (under 3 MHz) of the preset.
    localparam int PRESET_CYCLES = 64;

    // Fail when lock is lost within 8191 cycles (65.5 us) of LOCKED for the fourth time in a row,
    // after three recalibrations. A residual error that the pump cannot remove, from 0.5 MHz up to
    // the 15.6 MHz that ACQUIRE rules out, passes ACQUIRE and slips within that time, so auto_recal
    // would otherwise calibrate without end.
    localparam logic [12:0] LOCK_HELD_CYCLES = 13'h1fff;
    localparam logic [1:0] QUICK_LOSS_LIMIT = 2'd3;

    // Reset release in the ref domain
    logic [1:0] reset_pipe;
    logic       ref_rst_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign ref_rst_n = reset_pipe[1];

    // Divide ref by four
    logic [1:0] ref_phase;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) ref_phase <= 2'd0;
        else            ref_phase <= ref_phase + 2'd1;
    end

    assign clk125 = ref_phase[1];

    // Count fb in Gray code
    // The Gray word is a register of its own, so a sample caught during an fb edge sees at most
    // one bit in flight. The counter leaves reset straight from rst_n, because fb stands still
    // until pd_n turns the oscillator on.
    logic [3:0] fb_binary;
    logic [3:0] fb_binary_next;
    logic [3:0] fb_gray;

    assign fb_binary_next = fb_binary + 4'd1;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            fb_binary <= 4'd0;
            fb_gray   <= 4'd0;
        end else begin
            fb_binary <= fb_binary_next;
            fb_gray   <= fb_binary_next ^ (fb_binary_next >> 1);
        end
    end

    // Resynchronise on the falling edge of ref
    logic [3:0] gray_meta;
    logic [3:0] gray_sync;

    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            gray_meta <= 4'd0;
            gray_sync <= 4'd0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
        end
    end

    // Take the count difference in the clk125 domain
    // gray_sync is copied with no logic in front, because it is launched only half a ref
    // period before the clk125 edge.
    logic [3:0] gray_sample;
    logic [3:0] sample_count;
    logic [3:0] previous_count;
    logic [3:0] fb_delta;

    function automatic logic [3:0] gray_to_binary(input logic [3:0] gray);
        logic [3:0] binary;
        binary[3] = gray[3];
        binary[2] = gray[3] ^ gray[2];
        binary[1] = gray[3] ^ gray[2] ^ gray[1];
        binary[0] = gray[3] ^ gray[2] ^ gray[1] ^ gray[0];
        return binary;
    endfunction

    always_ff @(posedge clk125 or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            gray_sample    <= 4'd0;
            previous_count <= 4'd0;
        end else begin
            gray_sample    <= gray_sync;
            previous_count <= sample_count;
        end
    end

    assign sample_count = gray_to_binary(gray_sample);
    assign fb_delta = sample_count - previous_count;

    // Synchronise the window comparators
    logic [1:0] vt_hi_pipe;
    logic [1:0] vt_lo_pipe;
    logic       window_high;
    logic       window_low;

    always_ff @(posedge clk125 or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            vt_hi_pipe <= 2'b00;
            vt_lo_pipe <= 2'b00;
        end else begin
            vt_hi_pipe <= {vt_hi_pipe[0], vt_hi};
            vt_lo_pipe <= {vt_lo_pipe[0], vt_lo};
        end
    end

    assign window_high = vt_hi_pipe[1] && !vt_lo_pipe[1];
    assign window_low  = vt_lo_pipe[1] && !vt_hi_pipe[1];

    // Registers
    logic       enable;
    logic       auto_recal;
    logic       track_en;
    logic       manual_band;
    logic       force_down_bit;
    logic [4:0] band_written;
    logic [1:0] cp_trim_bits;
    logic [1:0] window_select;
    logic [1:0] settle_select;

    state_t     state;
    logic       cal_done;
    logic       cal_fail;
    logic       at_limit;
    logic       lol_flag;
    logic [4:0] code;

    logic       known_address;
    logic       lol_clear;
    logic [7:0] read_value;

    assign known_address = bus_addr <= ADDR_SEARCH;
    assign lol_clear = bus_write && bus_addr == ADDR_STATUS && bus_wdata[1];

    always_comb begin
        case (bus_addr)
            ADDR_CTRL:    read_value = {3'b000, force_down_bit, manual_band, track_en, auto_recal, enable};
            ADDR_STATUS:  read_value = {state, at_limit, cal_fail, cal_done, lol_flag, lock};
            ADDR_BAND:    read_value = {3'b000, code};
            ADDR_CP_TRIM: read_value = {6'b000000, cp_trim_bits};
            ADDR_SEARCH:  read_value = {4'b0000, settle_select, window_select};
            default:      read_value = 8'h00;
        endcase
    end

    always_ff @(posedge clk125 or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            enable         <= 1'b0;
            auto_recal     <= 1'b0;
            track_en       <= 1'b0;
            manual_band    <= 1'b0;
            force_down_bit <= 1'b0;
            band_written   <= MIDDLE_CODE;
            cp_trim_bits   <= 2'd0;
            window_select  <= 2'd1;
            settle_select  <= 2'd1;
            bus_rdata      <= 8'h00;
            bus_error      <= 1'b0;
        end else begin
            bus_error <= (bus_write || bus_read) && !known_address;

            if (bus_read) bus_rdata <= read_value;

            if (bus_write) begin
                case (bus_addr)
                    ADDR_CTRL: begin
                        enable         <= bus_wdata[0];
                        auto_recal     <= bus_wdata[1];
                        track_en       <= bus_wdata[2];
                        manual_band    <= bus_wdata[3];
                        force_down_bit <= bus_wdata[4];
                    end
                    ADDR_BAND:    band_written <= bus_wdata[4:0];
                    ADDR_CP_TRIM: cp_trim_bits <= bus_wdata[1:0];
                    ADDR_SEARCH: begin
                        window_select <= bus_wdata[1:0];
                        settle_select <= bus_wdata[3:2];
                    end
                    default: ;
                endcase
            end
        end
    end

    assign cp_trim = cp_trim_bits;

    // Decode the search window and settle wait
    logic [8:0]  window_cycles;
    logic [6:0]  settle_cycles;
    logic [8:0]  search_window;
    logic [6:0]  search_settle;

    always_comb begin
        case (window_select)
            2'd0:    window_cycles = 9'd64;
            2'd1:    window_cycles = 9'd128;
            2'd2:    window_cycles = 9'd256;
            default: window_cycles = 9'd32;
        endcase
        case (settle_select)
            2'd0:    settle_cycles = 7'd8;
            2'd1:    settle_cycles = 7'd16;
            2'd2:    settle_cycles = 7'd32;
            default: settle_cycles = 7'd64;
        endcase
    end

    // Running slip count
    // A late sample reads one count low and the next one high, so the sum returns to zero
    // after one cycle. Only a sum that stays off zero for two cycles is a slip.
    logic signed [7:0] slip_sum;
    logic              slip_held;
    logic              slipped;
    logic [8:0]        quiet_cycles;
    logic              quiet_done;
    logic              slip_clear;
    logic signed [7:0] delta_error;
    state_t            next_state;

    assign delta_error = $signed({4'b0000, fb_delta}) - $signed({4'b0000, COUNTS_IN_LOCK});
    assign slipped = slip_sum != 8'sd0 && slip_held;
    assign quiet_done = quiet_cycles == 9'(ACQUIRE_QUIET_CYCLES - 1) && slip_sum == 8'sd0;
    assign slip_clear = next_state != state || (state != ACQUIRE && state != LOCKED);

    always_ff @(posedge clk125 or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            slip_sum     <= 8'sd0;
            slip_held    <= 1'b0;
            quiet_cycles <= 9'd0;
        end else if (slip_clear) begin
            slip_sum     <= 8'sd0;
            slip_held    <= 1'b0;
            quiet_cycles <= 9'd0;
        end else if (slipped) begin
            // Restart after a slip in ACQUIRE, since LOCKED is left on the same edge
            slip_sum     <= 8'sd0;
            slip_held    <= 1'b0;
            quiet_cycles <= 9'd0;
        end else begin
            slip_sum     <= slip_sum + delta_error;
            slip_held    <= slip_sum != 8'sd0;
            quiet_cycles <= slip_sum == 8'sd0 ? quiet_cycles + 9'd1 : 9'd0;
        end
    end

    // Drift tracking
    logic [5:0] high_run;
    logic [5:0] low_run;
    logic [9:0] track_hold;
    logic       tracking;
    logic       step_down;
    logic       step_up;

    assign tracking = state == LOCKED && next_state == LOCKED && track_en && !manual_band;
    assign step_down = tracking && track_hold == 10'd0 && window_high &&
                       high_run == 6'(TRACK_RUN_CYCLES - 1);
    assign step_up = tracking && track_hold == 10'd0 && window_low &&
                     low_run == 6'(TRACK_RUN_CYCLES - 1);

    always_ff @(posedge clk125 or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            high_run   <= 6'd0;
            low_run    <= 6'd0;
            track_hold <= 10'd0;
        end else if (!tracking) begin
            high_run   <= 6'd0;
            low_run    <= 6'd0;
            track_hold <= 10'd0;
        end else if (step_down || step_up) begin
            high_run   <= 6'd0;
            low_run    <= 6'd0;
            track_hold <= 10'(TRACK_HOLD_CYCLES - 1);
        end else if (track_hold != 10'd0) begin
            high_run   <= 6'd0;
            low_run    <= 6'd0;
            track_hold <= track_hold - 10'd1;
        end else begin
            high_run <= window_high ? high_run + 6'd1 : 6'd0;
            low_run  <= window_low ? low_run + 6'd1 : 6'd0;
        end
    end

    // Band search arithmetic
    search_phase_t search_phase;
    logic [2:0]    search_step;
    logic [4:0]    search_result;
    logic [12:0]   search_count;
    logic [12:0]   low_count;
    logic [9:0]    timer;
    logic          retried;
    logic [12:0]   lock_age;
    logic [1:0]    quick_losses;
    logic          lock_held;
    logic          recal_exhausted;

    logic [12:0]   count_total;
    logic [12:0]   trial_target;
    logic [12:0]   final_target;
    logic [12:0]   end_margin;
    logic [9:0]    count_cycles;
    logic          count_last;
    logic          trial_high;
    logic [4:0]    result_next;
    logic [4:0]    pair_low;
    logic [12:0]   low_error;
    logic [12:0]   high_error;
    logic          final_count;
    logic          code_zero_low;
    logic          code_top_high;
    logic          search_failed;
    logic          search_done;
    logic [4:0]    chosen_code;
    logic          preset_done;
    logic          acquire_timeout;

    function automatic logic [4:0] trial_code(input logic [2:0] step, input logic [4:0] found);
        logic [4:0] low;
        low = found == 5'd31 ? 5'd30 : found;
        if (step < 3'd5)       return found | (5'b10000 >> step);
        else if (step == 3'd5) return low;
        else                   return low + 5'd1;
    endfunction

    function automatic logic [12:0] distance(input logic [12:0] a, input logic [12:0] b);
        return a > b ? a - b : b - a;
    endfunction

    assign count_total  = search_count + {9'd0, fb_delta};
    assign trial_target = {2'b00, search_window, 2'b00};
    assign final_target = {1'b0, search_window, 3'b000};
    assign count_cycles = search_step < 3'd5 ? {1'b0, search_window} : {search_window, 1'b0};
    assign count_last = state == CALIBRATE && search_phase == COUNT && timer == count_cycles - 10'd1;
    assign trial_high = count_total >= trial_target;
    assign result_next = search_step < 3'd5 && trial_high ?
                         search_result | (5'b10000 >> search_step) : search_result;
    assign pair_low = search_result == 5'd31 ? 5'd30 : search_result;

    assign final_count   = count_last && search_step == 3'd6;
    assign low_error     = distance(low_count, final_target);
    assign high_error    = distance(count_total, final_target);
    assign chosen_code   = high_error < low_error ? pair_low + 5'd1 : pair_low;

    // An end code fails only when it misses 8W by more than W/32 counts (62 MHz). Within that
    // the loop still locks inside the window, and a die whose end band sits at 16.0 GHz would
    // otherwise fail on one count of quantisation.
    assign end_margin    = {9'd0, search_window[8:5]};
    assign code_zero_low = pair_low == 5'd0 && low_count + end_margin < final_target;
    assign code_top_high = pair_low == 5'd30 && count_total > final_target + end_margin;
    assign search_failed = final_count && (code_zero_low || code_top_high);

    assign preset_done = state == CALIBRATE && search_phase == PRESET &&
                         timer == 10'(PRESET_CYCLES - 1);
    assign search_done = (final_count && !search_failed) || (preset_done && manual_band);
    assign acquire_timeout = state == ACQUIRE && timer == 10'(ACQUIRE_TIMEOUT_CYCLES - 1);
    assign lock_held       = lock_age == LOCK_HELD_CYCLES;
    assign recal_exhausted = !lock_held && quick_losses == QUICK_LOSS_LIMIT;

    // Choose the next state
    always_comb begin
        next_state = state;
        if (!enable) begin
            next_state = OFF;
        end else begin
            case (state)
                OFF:       next_state = POWER_UP;
                POWER_UP:  if (timer == 10'(POWER_UP_CYCLES - 1)) next_state = CALIBRATE;
                CALIBRATE: begin
                    if (search_failed)    next_state = FAILED;
                    else if (search_done) next_state = ACQUIRE;
                end
                ACQUIRE: begin
                    if (quiet_done)           next_state = LOCKED;
                    else if (acquire_timeout && retried) next_state = FAILED;
                    else if (acquire_timeout)            next_state = CALIBRATE;
                end
                LOCKED: begin
                    if (slipped && auto_recal && !recal_exhausted) next_state = CALIBRATE;
                    else if (slipped)                              next_state = FAILED;
                end
                FAILED:    ;
                default:   next_state = OFF;
            endcase
        end
    end

    // Sequencer, band search and flags
    always_ff @(posedge clk125 or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state         <= OFF;
            timer         <= 10'd0;
            search_phase  <= PRESET;
            search_step   <= 3'd0;
            search_result <= 5'd0;
            search_count  <= 13'd0;
            low_count     <= 13'd0;
            search_window <= 9'd128;
            search_settle <= 7'd16;
            retried       <= 1'b0;
            lock_age      <= 13'd0;
            quick_losses  <= 2'd0;
            code          <= MIDDLE_CODE;
            cal_done      <= 1'b0;
            cal_fail      <= 1'b0;
            at_limit      <= 1'b0;
            lol_flag      <= 1'b0;
        end else begin
            state <= next_state;
            timer <= next_state != state ? 10'd0 : timer + 10'd1;

            // Clear the sticky flag on request
            if (lol_clear) lol_flag <= 1'b0;

            // Enter calibration
            if (next_state == CALIBRATE && state != CALIBRATE) begin
                search_phase  <= PRESET;
                search_step   <= 3'd0;
                search_result <= 5'd0;
                search_count  <= 13'd0;
                search_window <= window_cycles;
                search_settle <= settle_cycles;
                cal_done      <= 1'b0;
                cal_fail      <= 1'b0;
                at_limit      <= 1'b0;
            end

            // Step through the search
            if (state == CALIBRATE && next_state == CALIBRATE) begin
                case (search_phase)
                    PRESET: begin
                        if (preset_done) begin
                            search_phase <= SETTLE;
                            timer        <= 10'd0;
                            code         <= trial_code(3'd0, 5'd0);
                        end
                    end
                    SETTLE: begin
                        if (timer == {3'd0, search_settle} - 10'd1) begin
                            search_phase <= COUNT;
                            search_count <= 13'd0;
                            timer        <= 10'd0;
                        end
                    end
                    COUNT: begin
                        search_count <= count_total;
                        if (count_last) begin
                            if (search_step == 3'd5) low_count <= count_total;
                            search_result <= result_next;
                            search_step   <= search_step + 3'd1;
                            search_phase  <= SETTLE;
                            timer         <= 10'd0;
                            code          <= trial_code(search_step + 3'd1, result_next);
                        end
                    end
                    default: search_phase <= PRESET;
                endcase
            end

            // Finish the search
            if (state == CALIBRATE && next_state == ACQUIRE && !manual_band) begin
                code     <= chosen_code;
                cal_done <= 1'b1;
            end
            if (state == CALIBRATE && next_state == FAILED) cal_fail <= 1'b1;

            // Time out acquisition
            if (state == ACQUIRE && next_state == CALIBRATE) retried <= 1'b1;
            if (state == ACQUIRE && next_state == FAILED) cal_fail <= 1'b1;
            if (next_state == LOCKED || next_state == OFF) retried <= 1'b0;

            // Count losses of lock that come soon after lock
            if (state != LOCKED)  lock_age <= 13'd0;
            else if (!lock_held)  lock_age <= lock_age + 13'd1;
            if (state == LOCKED && next_state == CALIBRATE)
                quick_losses <= lock_held ? 2'd0 : quick_losses + 2'd1;
            if (state == LOCKED && next_state == FAILED && auto_recal) cal_fail <= 1'b1;
            if (next_state == OFF) quick_losses <= 2'd0;

            // Flag a loss of lock
            if (state == LOCKED && next_state != LOCKED && slipped) lol_flag <= 1'b1;

            // Track drift
            if (step_down) begin
                if (code == 5'd0) at_limit <= 1'b1;
                else              code <= code - 5'd1;
            end
            if (step_up) begin
                if (code == 5'd31) at_limit <= 1'b1;
                else               code <= code + 5'd1;
            end

            // Hold the band when off or manual
            if (next_state == OFF)  code <= MIDDLE_CODE;
            else if (manual_band)   code <= band_written;
        end
    end

    assign bank = code;

    // Register the analog controls
    always_ff @(posedge clk125 or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            pd_n       <= 1'b0;
            win_en     <= 1'b0;
            cp_en      <= 1'b0;
            force_down <= 1'b0;
            vt_preset  <= 1'b0;
            lock       <= 1'b0;
        end else begin
            pd_n       <= next_state != OFF;
            win_en     <= next_state != OFF;
            cp_en      <= next_state == ACQUIRE || next_state == LOCKED;
            vt_preset  <= next_state == POWER_UP || next_state == CALIBRATE;
            lock       <= next_state == LOCKED;

            // Pass force_down only with the pump on, so that it cannot pull against the preset
            force_down <= force_down_bit && (next_state == ACQUIRE || next_state == LOCKED);
        end
    end

    assign lol = lol_flag;

endmodule
