// Start-up, calibration, lock detect and relock sequence of the PLL.
`timescale 1ps / 1ps

module sequencer #(
    parameter bit         PRESET_LOCK   = 1'b0,
    parameter int         PRESET_HOLD   = 0,      // REF falling edges after reset with FINE held
    parameter int         SETTLE_CYCLES = 80,
    parameter logic [6:0] BAND_RESET    = 7'd64,
    parameter logic [4:0] TRIM_RESET    = 5'd16,
    parameter logic [9:0] MULTIPLIER_RESET = 10'd256   // 8 fractional bits
) (
    input  logic        ref_clk,
    input  logic        rst_n,

    input  logic        enable,
    input  logic [4:0]  divn,              // N in use
    input  logic        divn_accepted,
    input  logic        clear,
    input  logic [7:0]  loop_kp,

    input  logic [6:0]  count,
    input  logic        under_range,
    input  logic        over_range,
    input  logic [8:0]  fine,
    input  logic [8:0]  integral,

    output logic        freq_start,
    output logic [7:0]  freq_window,
    input  logic [11:0] freq_count,
    input  logic        freq_valid,

    input  logic        ref_lost_caught,   // synchronised, held until lost_clear
    input  logic        ref_lost_level,    // synchronised
    output logic        lost_clear,

    output logic [4:0]  state,
    output logic [6:0]  band,
    output logic [4:0]  trim,
    output logic [9:0]  multiplier,
    output logic [6:0]  target,
    output logic [1:0]  gear,
    output logic        hold,
    output logic        preset,
    output logic [8:0]  preset_code,
    output logic        slip_toggle,       // one DIV period at N+1 or N-1 per toggle
    output logic        slip_later,        // N+1 when high
    input  logic        slip_shown,        // the slipped DIV edge has been converted
    output logic        dco_en,
    output logic        dll_en,
    output logic        locked,
    output logic        lost_lock,
    output logic        cal_fail,
    output logic        lock_reached
);

    // STATES
    localparam logic [4:0] SETTLE       = 5'd0;
    localparam logic [4:0] RANGE_SEARCH = 5'd1;
    localparam logic [4:0] BANK_SEARCH  = 5'd2;
    localparam logic [4:0] FLL          = 5'd3;
    localparam logic [4:0] EDGE_SEARCH  = 5'd4;
    localparam logic [4:0] WIDE_LOCK    = 5'd5;
    localparam logic [4:0] TDC_CAL      = 5'd6;
    localparam logic [4:0] GAIN_TRIM    = 5'd7;
    localparam logic [4:0] GEAR_SHIFT   = 5'd8;
    localparam logic [4:0] LOCK_DETECT  = 5'd9;
    localparam logic [4:0] LOCKED       = 5'd10;
    localparam logic [4:0] HOLDOVER     = 5'd11;
    localparam logic [4:0] FAILED       = 5'd12;

    // CONSTANTS
    localparam logic [6:0] LOCK_TARGET  = 7'd42;
    localparam logic [6:0] CAL_TARGET   = 7'd12;
    localparam logic [8:0] FINE_MID     = 9'd256;
    localparam logic [4:0] TRIM_MID     = 5'd16;
    localparam logic [8:0] FINE_LOW     = 9'd51;      // 10 % of the fine span
    localparam logic [8:0] FINE_HIGH    = 9'd460;
    localparam logic [8:0] PIN_LOW      = 9'd5;       // a step back needs FINE at an end
    localparam logic [8:0] PIN_HIGH     = 9'd506;
    localparam logic [8:0] BAND_STEP    = 9'd393;     // bank step in fine LSB until measured, 511 / 1.3
    localparam int         BAND_CYCLES  = 2;
    localparam int         TRIM_SETTLE  = SETTLE_CYCLES * 2 / 5;    // DLL after a trim step
    localparam int         GAIN_STEP    = 64;         // fine LSB
    localparam int         GAIN_CYCLES  = 10;
    localparam logic [9:0] SHOWN        = 10'd3;      // REF edges from a code step to the count that shows it whole
    localparam int         FLL_GAIN     = 12;         // fine LSB per code of slope
    localparam int         COUNT_GAIN   = 96;         // fine LSB per count in 128 cycles
    localparam logic [9:0] UNITY        = 10'd256;

    // Numerator of the multiplier: 0.145 * 2 * GAIN_CYCLES * 32 * 256 per
    // fine LSB of the step, so that M = NUMERATOR / (K_P * code swing).
    localparam int         NUMERATOR    = 23757 * GAIN_STEP;

    // Bank step in fine LSB: the band swing over 2 BAND_CYCLES against the
    // fine swing over 2 GAIN_CYCLES, times the fine step.
    localparam int         BAND_NUMERATOR = GAIN_STEP * GAIN_CYCLES / BAND_CYCLES;

    // Budgets in reference cycles; twice the budget raises cal_fail. Each
    // budgeted step counts its own cycles in a slot of its own, summed over
    // its entries since the sequence began (reset, an accepted N, the return
    // of the reference, a lost lock or a band hand-over from phase lock back
    // to the FLL, which cal_fail limits to two), so a loop between two steps
    // also ends in cal_fail. Range and bank search share one slot.
    function automatic int budget(logic [4:0] step);
        case (step)
            RANGE_SEARCH, BANK_SEARCH: return 500;
            FLL:                       return 320;
            EDGE_SEARCH:               return 80;      // ten N+-1 steps of 8 cycles
            WIDE_LOCK:                 return 40;
            TDC_CAL:                   return 320;
            GAIN_TRIM:                 return 24;
            GEAR_SHIFT:                return 120;
            LOCK_DETECT:               return 16;
            default:                   return 0;
        endcase
    endfunction

    function automatic logic [2:0] budget_slot(logic [4:0] step);
        case (step)
            FLL:         return 3'd1;
            EDGE_SEARCH: return 3'd2;
            WIDE_LOCK:   return 3'd3;
            TDC_CAL:     return 3'd4;
            GAIN_TRIM:   return 3'd5;
            GEAR_SHIFT:  return 3'd6;
            LOCK_DETECT: return 3'd7;
            default:     return 3'd0;
        endcase
    endfunction

    localparam logic [2:0] GAIN_SLOT = 3'd5;

    // Code jump of an N+1 step and back, 2 T_ref / (N * 2.75 ps)
    function automatic int expected_swing(logic [4:0] n);
        case (n)
            5'd14:   return 130;
            5'd15:   return 121;
            5'd16:   return 114;
            5'd17:   return 107;
            default: return 101;
        endcase
    endfunction

    // Bank search steps, radix below 2
    function automatic int bank_weight(logic [2:0] index);
        case (index)
            3'd0:    return 8;
            3'd1:    return 5;
            3'd2:    return 3;
            3'd3:    return 2;
            default: return 1;
        endcase
    endfunction

    // REGISTERS
    logic [7:0][10:0] spent;       // cycles of each budget slot
    logic [9:0]  timer;
    logic [3:0]  phase;
    logic [3:0]  hush;
    logic        done_settle, done_band, done_fll, done_tdc, done_gain;
    logic [1:0]  range_code;
    logic [4:0]  bank;
    logic [2:0]  search_index;
    logic [8:0]  fine_fll;
    logic [6:0]  count_previous;
    logic        previous_valid;
    logic [2:0]  quiet;
    logic [4:0]  pinned;
    logic [4:0]  pinned_lock;
    logic        keep_handovers;
    logic [1:0]  handovers;
    logic [2:0]  saturated_run;
    logic [8:0]  saturated_cycles;
    logic        slip_busy;
    logic        edge_later;
    logic [4:0]  trim_sar;
    logic [2:0]  sar_bit;
    logic [1:0]  retries;
    logic        slow_settle;
    logic [9:0]  trim_wait;
    logic [6:0]  code_before, code_shifted, code_after;
    logic [8:0]  fine_held;
    logic [1:0]  halvings;
    logic [3:0]  division_bit;
    logic [27:0] remainder;
    logic [15:0] divisor;
    logic [10:0] quotient;
    logic [6:0]  code_band_before, code_band_peak;
    logic        band_valid;
    logic [7:0]  band_swing, fine_swing;
    logic [17:0] band_remainder;
    logic [9:0]  band_quotient;
    logic [8:0]  band_step;
    logic [6:0]  target_goal;
    logic [3:0]  preset_left;
    logic [4:0]  lock_run;
    logic [5:0]  band_holdoff;
    logic        fail_hold;
    logic        measuring;

    assign band        = {range_code, bank};
    assign freq_window = (state == RANGE_SEARCH) ? 8'd16 : (state == BANK_SEARCH) ? 8'd56 : 8'd128;

    // BAND STEP LIMITS
    // After a band step, a step back the other way waits until FINE is
    // pinned at its end. Targets in the overlap of two bands then settle in
    // one of them instead of handing over back and forth.
    logic stepped, last_up;
    wire [8:0] limit_low  = (stepped && !last_up) ? PIN_LOW : FINE_LOW;
    wire [8:0] limit_high = (stepped && last_up) ? PIN_HIGH : FINE_HIGH;

    wire in_range    = !under_range && !over_range;
    wire band_return = pinned_lock == 5'd15 && enable && !ref_lost_caught;
    wire saturated = under_range || over_range;

    // FILTER CONTROL
    always_comb begin
        case (state)
            SETTLE, RANGE_SEARCH, BANK_SEARCH, FLL, EDGE_SEARCH, HOLDOVER: hold = 1'b1;
            FAILED:  hold = fail_hold;
            default: hold = measuring;
        endcase
        if (!enable || preset_left != 0)
            hold = 1'b1;
    end

    // Step to run after wide phase lock, and where a relock resumes
    function automatic logic [4:0] after_wide_lock(logic tdc_done, logic gain_done);
        if (!tdc_done)
            return TDC_CAL;
        else if (!gain_done)
            return GAIN_TRIM;
        return GEAR_SHIFT;
    endfunction

    function automatic logic [4:0] resume_step(logic settle_done, logic band_done, logic fll_done);
        if (!settle_done)
            return SETTLE;
        else if (!band_done)
            return RANGE_SEARCH;
        else if (!fll_done)
            return FLL;
        return EDGE_SEARCH;
    endfunction

    // PRESET HOLD
    // Counted on REF falling, where FINE is registered, so exactly
    // PRESET_HOLD updates are skipped whatever the phase of the release.
    // It holds FINE at the preset code through a bench's first updates and
    // is the one preset effect that no lock leaves; it is 0 unless a bench
    // asks for it, and over once it has run out.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            preset_left <= PRESET_LOCK ? 4'(PRESET_HOLD) : 4'd0;
        else if (preset_left != 0)
            preset_left <= preset_left - 4'd1;
    end

    // SEQUENCE
    always_ff @(posedge ref_clk or negedge rst_n) begin : sequence_block
        logic       go;
        logic [4:0] go_to;
        logic       new_sequence;
        int         slope, swing, value;
        logic [27:0] trial;
        logic [17:0] band_trial;

        go          = 1'b0;
        go_to       = state;
        new_sequence = 1'b0;
        slope       = 0;
        swing       = 0;
        value       = 0;
        trial       = '0;
        band_trial  = '0;

        // PRESET LOCK
        // PRESET_LOCK starts the sequencer in the state that a long lock at
        // the preset codes leaves: locked, every step done, the final gear,
        // target 42, no band stepped and no budget spent. Of the values a
        // long lock measured, the multiplier comes from MULTIPLIER_RESET,
        // which the bench sets to what the gain trim would give at the
        // preset codes; the bank step stays at BAND_STEP, and no FLL
        // hand-over is counted.
        if (!rst_n) begin
            state          <= PRESET_LOCK ? LOCKED : SETTLE;
            spent          <= '0;
            timer          <= '0;
            phase          <= '0;
            hush           <= '0;
            done_settle    <= PRESET_LOCK;
            done_band      <= PRESET_LOCK;
            done_fll       <= PRESET_LOCK;
            done_tdc       <= PRESET_LOCK;
            done_gain      <= PRESET_LOCK;
            range_code     <= BAND_RESET[6:5];
            bank           <= BAND_RESET[4:0];
            search_index   <= '0;
            fine_fll       <= FINE_MID;
            count_previous <= LOCK_TARGET;
            previous_valid <= 1'b0;
            quiet          <= '0;
            pinned         <= '0;
            pinned_lock    <= '0;
            keep_handovers <= 1'b0;
            stepped        <= 1'b0;
            last_up        <= 1'b0;
            handovers      <= '0;
            saturated_run  <= '0;
            saturated_cycles <= '0;
            slip_busy      <= 1'b0;
            edge_later     <= 1'b0;
            trim           <= TRIM_RESET;
            trim_sar       <= '0;
            sar_bit        <= 3'd4;
            retries        <= '0;
            slow_settle    <= 1'b0;
            trim_wait      <= '0;
            code_before    <= '0;
            code_shifted   <= '0;
            code_after     <= '0;
            fine_held      <= FINE_MID;
            halvings       <= '0;
            division_bit   <= '0;
            remainder      <= '0;
            divisor        <= '0;
            quotient       <= '0;
            code_band_before <= '0;
            code_band_peak <= '0;
            band_valid     <= 1'b0;
            band_swing     <= '0;
            fine_swing     <= '0;
            band_remainder <= '0;
            band_quotient  <= '0;
            band_step      <= BAND_STEP;
            lock_run       <= '0;
            band_holdoff   <= '0;
            fail_hold      <= 1'b1;
            measuring      <= 1'b0;
            multiplier     <= MULTIPLIER_RESET;
            target         <= LOCK_TARGET;
            target_goal    <= LOCK_TARGET;
            gear           <= PRESET_LOCK ? 2'd3 : 2'd0;
            preset         <= 1'b0;
            preset_code    <= FINE_MID;
            freq_start     <= 1'b0;
            slip_toggle    <= 1'b0;
            slip_later     <= 1'b0;
            lost_clear     <= 1'b0;
            dco_en         <= PRESET_LOCK;
            dll_en         <= PRESET_LOCK;
            locked         <= PRESET_LOCK;
            lost_lock      <= 1'b0;
            cal_fail       <= 1'b0;
            lock_reached   <= PRESET_LOCK;
        end else begin
            preset     <= 1'b0;
            freq_start <= 1'b0;
            lost_clear <= 1'b0;
            dco_en     <= 1'b1;
            dll_en     <= 1'b1;
            if (timer != 10'h3ff)
                timer <= timer + 10'd1;
            if (budget(state) != 0 && spent[budget_slot(state)] != 11'h7ff && enable)
                spent[budget_slot(state)] <= spent[budget_slot(state)] + 11'd1;
            if (clear)
                lost_lock <= 1'b0;
            if (slip_shown)
                slip_busy <= 1'b0;

            // The target moves one code a cycle, because a jump of 30 codes
            // would kick FINE to an end through the proportional path.
            if (target < target_goal)
                target <= target + 7'd1;
            else if (target > target_goal)
                target <= target - 7'd1;

            // An integrator within 10 % of an end for 16 cycles during
            // acquisition goes back to the FLL with the band handed over, as
            // in the FLL. The integrator rather than FINE is watched, so a
            // proportional kick does not count.
            if ((state == WIDE_LOCK || state == TDC_CAL || state == GAIN_TRIM || state == GEAR_SHIFT
                    || state == LOCK_DETECT) && !measuring && (integral <= limit_low || integral >= limit_high))
                pinned_lock <= pinned_lock + 5'd1;
            else
                pinned_lock <= '0;

            // MODE CHANGES
            if (ref_lost_caught && state != HOLDOVER && state != FAILED) begin
                if (state == LOCKED)
                    lost_lock <= 1'b1;
                locked     <= 1'b0;
                measuring  <= 1'b0;
                go          = 1'b1;
                go_to       = HOLDOVER;
            end else if (divn_accepted) begin
                // A new N restarts from band search, from the failed state
                // too, which clears cal_fail: the flag stands for the failed
                // state, and only this write or reset leaves it.
                done_band      <= 1'b0;
                done_fll       <= 1'b0;
                done_gain      <= 1'b0;
                locked         <= 1'b0;
                lock_reached   <= 1'b0;
                measuring      <= 1'b0;
                cal_fail       <= 1'b0;
                fail_hold      <= 1'b1;
                handovers      <= '0;
                keep_handovers <= 1'b0;
                new_sequence    = 1'b1;
                go              = 1'b1;
                go_to           = done_settle ? RANGE_SEARCH : SETTLE;
            end else if (!enable) begin
                timer <= timer;
            end else if (band_return) begin
                if (handovers == 2'd2 || (integral <= limit_low && bank == 5'd31)
                        || (integral >= limit_high && bank == 5'd0)) begin
                    cal_fail  <= 1'b1;
                    fail_hold <= 1'b1;
                    go         = 1'b1;
                    go_to      = FAILED;
                end else begin
                    bank           <= integral <= limit_low ? bank + 5'd1 : bank - 5'd1;
                    stepped        <= 1'b1;
                    last_up        <= integral <= limit_low;
                    handovers      <= handovers + 2'd1;
                    keep_handovers <= 1'b1;
                    done_fll       <= 1'b0;
                    measuring      <= 1'b0;
                    new_sequence    = 1'b1;
                    go              = 1'b1;
                    go_to           = FLL;
                end
            end else if (budget(state) != 0 && int'(spent[budget_slot(state)]) > 2 * budget(state)) begin
                cal_fail  <= 1'b1;
                locked    <= 1'b0;
                measuring <= 1'b0;
                fail_hold <= !(state == WIDE_LOCK || state == GEAR_SHIFT || state == LOCK_DETECT);
                go         = 1'b1;
                go_to      = FAILED;
            end else begin
                case (state)

                    // SETTLE
                    // Bias, DCO and DLL start here, the DLL from its fast end.
                    // The trim goes to mid-scale, where the trim search starts,
                    // because an end code can leave the TDC window narrower
                    // than a DCO period, which edge search may step across.
                    SETTLE: begin
                        if (phase == 0) begin
                            preset      <= 1'b1;
                            preset_code <= FINE_MID;
                            trim        <= TRIM_MID;
                            phase       <= 4'd1;
                        end else if (int'(timer) >= SETTLE_CYCLES) begin
                            done_settle <= 1'b1;
                            go           = 1'b1;
                            go_to        = resume_step(1'b1, done_band, done_fll);
                        end
                    end

                    // RANGE SEARCH
                    // Ranges from the lowest upward at the top of the bank,
                    // until a 16-cycle count passes the target.
                    RANGE_SEARCH: begin
                        case (phase)
                            4'd0: begin
                                range_code  <= 2'd0;
                                bank        <= 5'd31;
                                stepped     <= 1'b0;
                                preset      <= 1'b1;
                                preset_code <= FINE_MID;
                                timer       <= '0;
                                phase       <= 4'd1;
                            end
                            4'd1: if (timer == 8'd3) begin
                                freq_start <= 1'b1;
                                phase      <= 4'd2;
                            end
                            default: if (freq_valid) begin
                                if (freq_count > 12'd16 || range_code == 2'd3) begin
                                    go          = 1'b1;
                                    go_to       = BANK_SEARCH;
                                end else begin
                                    range_code <= range_code + 2'd1;
                                    timer      <= '0;
                                    phase      <= 4'd1;
                                end
                            end
                        endcase
                    end

                    // BANK SEARCH
                    // Seven 56-cycle counts, each moving the bank by a
                    // falling weight whose sum covers the earlier steps.
                    BANK_SEARCH: begin
                        case (phase)
                            4'd0: begin
                                bank         <= 5'd16;
                                search_index <= '0;
                                timer        <= '0;
                                phase        <= 4'd1;
                            end
                            4'd1: if (timer == 8'd3) begin
                                freq_start <= 1'b1;
                                phase      <= 4'd2;
                            end
                            default: if (freq_valid) begin
                                value = int'(bank);
                                if (freq_count < 12'd56)
                                    value = value + bank_weight(search_index);
                                else
                                    value = value - bank_weight(search_index);
                                bank <= 5'(value < 0 ? 0 : value > 31 ? 31 : value);
                                if (search_index == 3'd6) begin
                                    done_band <= 1'b1;
                                    go         = 1'b1;
                                    go_to      = FLL;
                                end else begin
                                    search_index <= search_index + 3'd1;
                                    timer        <= '0;
                                    phase        <= 4'd1;
                                end
                            end
                        endcase
                    end

                    // FREQUENCY LOCK
                    // The error comes from the slope of the code over two
                    // in-range conversions, and from 128-cycle counts while
                    // the code saturates. A code that stays saturated for
                    // 256 cycles has not crossed the window, so the error is
                    // below 0.4 % and phase lock takes over from there. The
                    // FLL never ends with FINE within 10 % of an end, so a
                    // band that cannot reach is always handed over.
                    FLL: begin
                        if (phase == 0) begin
                            fine_fll       <= keep_handovers ? FINE_MID : fine;
                            quiet          <= '0;
                            pinned         <= '0;
                            keep_handovers <= 1'b0;
                            if (!keep_handovers)
                                handovers <= '0;
                            previous_valid <= 1'b0;
                            saturated_cycles <= '0;
                            hush           <= 4'd2;
                            freq_start     <= 1'b1;
                            phase          <= 4'd1;
                        end else begin
                            value = int'(fine_fll);

                            if (freq_valid) begin
                                if (freq_count >= 12'd130 || freq_count <= 12'd126)
                                    value = value + COUNT_GAIN * (int'(freq_count) - 128);
                                freq_start <= 1'b1;
                            end

                            if (in_range)
                                saturated_cycles <= '0;
                            else if (saturated_cycles != 9'h1ff)
                                saturated_cycles <= saturated_cycles + 9'd1;
                            if (saturated_cycles == 9'd255 && fine_fll > limit_low && fine_fll < limit_high) begin
                                done_fll <= 1'b1;
                                go        = 1'b1;
                                go_to     = EDGE_SEARCH;
                            end

                            if (hush != 0) begin
                                hush           <= hush - 4'd1;
                                previous_valid <= 1'b0;
                            end else begin
                                previous_valid <= in_range;
                                if (in_range && previous_valid) begin
                                    slope = int'(count) - int'(count_previous);
                                    if (slope >= -2 && slope <= 2) begin
                                        quiet <= quiet + 3'd1;
                                        if (quiet == 3'd1 && fine_fll > limit_low && fine_fll < limit_high) begin
                                            done_fll <= 1'b1;
                                            go        = 1'b1;
                                            go_to     = EDGE_SEARCH;
                                        end
                                    end else begin
                                        value           = value - FLL_GAIN * slope;
                                        quiet          <= '0;
                                        hush           <= 4'd3;
                                        previous_valid <= 1'b0;
                                    end
                                end
                            end
                            count_previous <= count;
                            value = value < 0 ? 0 : value > 511 ? 511 : value;

                            // Band hand-over
                            if (value <= int'(limit_low) || value >= int'(limit_high)) begin
                                pinned <= pinned + 5'd1;
                                if (pinned == 5'd15) begin
                                    if (handovers == 2'd2 || (value <= int'(limit_low) && bank == 5'd31)
                                            || (value >= int'(limit_high) && bank == 5'd0)) begin
                                        cal_fail  <= 1'b1;
                                        fail_hold <= 1'b1;
                                        go         = 1'b1;
                                        go_to      = FAILED;
                                    end else begin
                                        bank           <= value <= int'(limit_low) ? bank + 5'd1 : bank - 5'd1;
                                        stepped        <= 1'b1;
                                        last_up        <= value <= int'(limit_low);
                                        value           = int'(FINE_MID);
                                        handovers      <= handovers + 2'd1;
                                        saturated_cycles <= '0;
                                        pinned         <= '0;
                                        quiet          <= '0;
                                        hush           <= 4'd3;
                                        previous_valid <= 1'b0;
                                        freq_start     <= 1'b1;
                                    end
                                end
                            end else begin
                                pinned <= '0;
                            end

                            fine_fll    <= 9'(value);
                            preset      <= 1'b1;
                            preset_code <= 9'(value);
                        end
                    end

                    // EDGE SEARCH
                    // One N+-1 step at a time, in a direction fixed at entry,
                    // each followed by a wait for the conversion that shows it.
                    // A code 0 means DIV leads, so DIV moves later; a code 84
                    // moves it earlier, the shorter way round from there.
                    EDGE_SEARCH: begin
                        if (phase == 0) begin
                            edge_later <= under_range;
                            phase      <= 4'd1;
                            if (in_range) begin
                                go    = 1'b1;
                                go_to = WIDE_LOCK;
                            end
                        end else if (!slip_busy || slip_shown) begin
                            if (in_range) begin
                                go    = 1'b1;
                                go_to = WIDE_LOCK;
                            end else begin
                                slip_toggle <= !slip_toggle;
                                slip_later  <= edge_later;
                                slip_busy   <= 1'b1;
                            end
                        end
                    end

                    // WIDE PHASE LOCK
                    // The target starts at the code edge search found and
                    // moves to 42 a code a cycle, so the proportional path
                    // does not kick FINE.
                    WIDE_LOCK: begin
                        if (phase == 0) begin
                            gear          <= 2'd0;
                            target        <= in_range ? count : LOCK_TARGET;
                            target_goal   <= LOCK_TARGET;
                            saturated_run <= '0;
                            phase         <= 4'd1;
                        end else begin
                            saturated_run <= saturated ? saturated_run + 3'd1 : 3'd0;
                            if (saturated_run == 3'd3) begin
                                go    = 1'b1;
                                go_to = EDGE_SEARCH;
                            end else if (timer >= 8'd40) begin
                                go    = 1'b1;
                                go_to = after_wide_lock(done_tdc, done_gain);
                            end
                        end
                    end

                    // TDC GAIN CALIBRATION
                    // Locked at code 12, one N+1 period moves DIV by T_DCO and
                    // one N-1 period moves it back. Twice the peak less both
                    // ends cancels a slow drift, and is compared with
                    // 2 T_ref / (N * 2.75 ps) for each bit of the trim. The
                    // filter holds for the first half of the DLL settling
                    // after each trim step, because line Y lags line X and
                    // the codes are wrong until it catches up; a step of one
                    // code waits half as long, and no step none. Every hold
                    // starts FINE at the integrator, so the proportional
                    // term of the last code leaves no frequency offset.
                    TDC_CAL: begin
                        case (phase)
                            4'd0: begin
                                target_goal <= CAL_TARGET;
                                gear        <= 2'd0;
                                trim_sar    <= '0;
                                sar_bit     <= 3'd4;
                                retries     <= '0;
                                slow_settle <= 1'b0;
                                timer       <= '0;
                                phase       <= 4'd1;
                            end
                            4'd1: if (int'(timer) >= TRIM_SETTLE && target == CAL_TARGET) phase <= 4'd2;
                            4'd2: begin
                                trim        <= trim_sar | (5'd1 << sar_bit);
                                measuring   <= (trim_sar | (5'd1 << sar_bit)) != trim;
                                preset      <= 1'b1;
                                preset_code <= integral;
                                trim_wait   <= (trim_sar | (5'd1 << sar_bit)) == trim ? 10'd0 :
                                               sar_bit >= 3'd2 ? 10'(TRIM_SETTLE) : 10'(TRIM_SETTLE / 2);
                                timer       <= '0;
                                phase       <= 4'd3;
                            end
                            4'd3: if (timer < trim_wait / 2) begin
                                measuring <= 1'b1;
                            end else if (timer < (slow_settle ? trim_wait + 10'(TRIM_SETTLE / 2) : trim_wait)
                                    || count < 7'd4 || count > 7'd40) begin
                                measuring <= 1'b0;
                            end else begin
                                measuring   <= 1'b1;
                                preset      <= 1'b1;
                                preset_code <= integral;
                                code_before <= count;
                                slip_toggle <= !slip_toggle;
                                slip_later  <= 1'b1;
                                slip_busy   <= 1'b1;
                                phase       <= 4'd4;
                            end
                            4'd4: if (slip_shown) begin
                                code_shifted <= count;
                                slip_toggle  <= !slip_toggle;
                                slip_later   <= 1'b0;
                                slip_busy    <= 1'b1;
                                phase        <= 4'd5;
                            end
                            4'd5: if (slip_shown) begin
                                code_after <= count;
                                measuring  <= 1'b0;
                                phase      <= 4'd6;
                            end
                            4'd6: begin
                                // A code that left the window at either end
                                // gives no swing; the step is repeated after a
                                // longer settling.
                                if (code_before == 7'd0 || code_before == 7'd84 || code_after == 7'd0
                                        || code_after == 7'd84 || code_shifted == 7'd0) begin
                                    retries     <= retries + 2'd1;
                                    slow_settle <= 1'b1;
                                    timer       <= '0;
                                    phase       <= 4'd3;
                                end else begin
                                    swing = 2 * int'(code_shifted) - int'(code_before) - int'(code_after);
                                    value = int'(trim_sar);
                                    if (code_shifted != 7'd84 && swing <= expected_swing(divn))
                                        value = value | (1 << sar_bit);
                                    trim_sar    <= 5'(value);
                                    retries     <= '0;
                                    slow_settle <= 1'b0;
                                    if (sar_bit == 3'd0) begin
                                        trim        <= 5'(value);
                                        measuring   <= 5'(value) != trim;
                                        trim_wait   <= 5'(value) == trim ? 10'd0 : 10'(TRIM_SETTLE / 2);
                                        preset      <= 1'b1;
                                        preset_code <= integral;
                                        timer     <= '0;
                                        phase     <= 4'd7;
                                    end else begin
                                        sar_bit <= sar_bit - 3'd1;
                                        phase   <= 4'd2;
                                    end
                                end
                            end
                            default: if (timer < trim_wait / 2) begin
                                measuring <= 1'b1;
                            end else if (timer < trim_wait) begin
                                measuring <= 1'b0;
                            end else begin
                                if (trim == 5'd0 || trim == 5'd31) begin
                                    cal_fail  <= 1'b1;
                                    fail_hold <= 1'b1;
                                    go         = 1'b1;
                                    go_to      = FAILED;
                                end else begin
                                    done_tdc <= 1'b1;
                                    go        = 1'b1;
                                    go_to     = GAIN_TRIM;
                                end
                            end
                        endcase
                    end

                    // DCO GAIN TRIM
                    // With the filter frozen at code 12, FINE goes up by a step
                    // for ten cycles and down by it for ten more. The code
                    // swing gives the DCO gain over the TDC step, and the
                    // multiplier is set so that G is 0.145 at the final gear.
                    // Before that, BAND steps down and up for two cycles each,
                    // and the ratio of the two swings gives the bank step in
                    // fine LSB that a band step in lock must make up; the
                    // loop then settles again for 16 cycles. The budget runs
                    // from the first fine step.
                    GAIN_TRIM: begin
                        if (phase < 4'd2 || phase >= 4'd10)
                            spent[GAIN_SLOT] <= '0;
                        case (phase)
                            4'd0: begin
                                halvings <= '0;
                                timer    <= '0;
                                phase    <= (target == CAL_TARGET) ? 4'd10 : 4'd1;
                                target_goal <= CAL_TARGET;
                                gear     <= 2'd0;
                            end
                            4'd1: if (int'(timer) >= TRIM_SETTLE && target == CAL_TARGET)
                                phase <= 4'd10;
                            4'd10: if (in_range) begin
                                band_valid <= 1'b0;
                                if (bank != 5'd0 && bank != 5'd31) begin
                                    measuring        <= 1'b1;
                                    preset           <= 1'b1;
                                    preset_code      <= integral;
                                    code_band_before <= count;
                                    bank             <= bank - 5'd1;
                                    timer            <= '0;
                                    phase            <= 4'd11;
                                end else begin
                                    spent[GAIN_SLOT] <= '0;
                                    phase       <= 4'd2;
                                end
                            end
                            4'd11: if (int'(timer) == BAND_CYCLES - 1) begin
                                bank  <= bank + 5'd1;
                                timer <= '0;
                                phase <= 4'd12;
                            end
                            4'd12: if (timer == SHOWN) begin
                                code_band_peak <= count;
                                bank           <= bank + 5'd1;
                                timer          <= '0;
                                phase          <= 4'd13;
                            end
                            4'd13: if (int'(timer) == BAND_CYCLES - 1) begin
                                bank  <= bank - 5'd1;
                                timer <= '0;
                                phase <= 4'd14;
                            end
                            4'd14: if (timer == SHOWN) begin
                                swing = 2 * int'(code_band_peak) - int'(code_band_before) - int'(count);
                                band_valid  <= code_band_peak != 7'd84 && count != 7'd0 && swing > 4;
                                band_swing  <= 8'(swing < 0 ? 0 : swing > 255 ? 255 : swing);
                                measuring   <= 1'b0;
                                timer       <= '0;
                                phase       <= 4'd15;
                            end
                            4'd15: if (timer == 8'd16) begin
                                spent[GAIN_SLOT] <= '0;
                                phase       <= 4'd2;
                            end
                            4'd2: begin
                                if (in_range) begin
                                    // The step is halved until it fits both ways.
                                    if (halvings < 2'd2 && (int'(integral) < (GAIN_STEP >> halvings)
                                            || int'(integral) + (GAIN_STEP >> halvings) > 511)) begin
                                        halvings <= halvings + 2'd1;
                                    end else begin
                                        measuring   <= 1'b1;
                                        fine_held   <= integral;
                                        code_before <= count;
                                        value        = int'(integral) + (GAIN_STEP >> halvings);
                                        preset      <= 1'b1;
                                        preset_code <= 9'(value > 511 ? 511 : value);
                                        timer       <= '0;
                                        phase       <= 4'd3;
                                    end
                                end
                            end
                            4'd3: if (int'(timer) == GAIN_CYCLES - 1) begin
                                preset      <= 1'b1;
                                preset_code <= fine_held;
                                timer       <= '0;
                                phase       <= 4'd4;
                            end
                            4'd4: if (timer == SHOWN) begin
                                code_shifted <= count;
                                value         = int'(fine_held) - (GAIN_STEP >> halvings);
                                preset       <= 1'b1;
                                preset_code  <= 9'(value < 0 ? 0 : value);
                                timer        <= '0;
                                phase        <= 4'd5;
                            end
                            4'd5: if (int'(timer) == GAIN_CYCLES - 1) begin
                                preset      <= 1'b1;
                                preset_code <= fine_held;
                                timer       <= '0;
                                phase       <= 4'd6;
                            end
                            4'd6: if (timer == SHOWN) begin
                                code_after <= count;
                                measuring  <= 1'b0;
                                phase      <= 4'd7;
                            end
                            4'd7: begin
                                swing = 2 * int'(code_shifted) - int'(code_before) - int'(code_after);
                                if (code_shifted == 7'd84 || code_after == 7'd0 || swing < 8) begin
                                    if (halvings == 2'd2) begin
                                        cal_fail  <= 1'b1;
                                        fail_hold <= 1'b1;
                                        go         = 1'b1;
                                        go_to      = FAILED;
                                    end else begin
                                        halvings <= halvings + 2'd1;
                                        timer    <= '0;
                                        phase    <= 4'd1;
                                    end
                                end else begin
                                    remainder      <= 28'(NUMERATOR >> halvings);
                                    divisor        <= 16'(int'(loop_kp) * swing);
                                    band_remainder <= 18'(int'(band_swing) * (BAND_NUMERATOR >> halvings));
                                    fine_swing     <= 8'(swing > 255 ? 255 : swing);
                                    division_bit   <= 4'd10;
                                    quotient       <= '0;
                                    band_quotient  <= '0;
                                    phase          <= 4'd8;
                                end
                            end
                            4'd8: begin
                                trial = 28'(divisor) << division_bit;
                                if (division_bit == 4'd10 && remainder >= (28'(divisor) << 11)) begin
                                    quotient <= 11'h7ff;
                                    phase    <= 4'd9;
                                end else begin
                                    if (remainder >= trial) begin
                                        remainder              <= remainder - trial;
                                        quotient[division_bit] <= 1'b1;
                                    end
                                    band_trial = 18'(fine_swing) << division_bit;
                                    if (division_bit <= 4'd9 && band_remainder >= band_trial) begin
                                        band_remainder              <= band_remainder - band_trial;
                                        band_quotient[division_bit] <= 1'b1;
                                    end
                                    if (division_bit == 4'd0)
                                        phase <= 4'd9;
                                    else
                                        division_bit <= division_bit - 4'd1;
                                end
                            end
                            default: begin
                                multiplier <= quotient > 11'd1023 ? 10'd1023 :
                                              quotient == 11'd0 ? 10'd1 : quotient[9:0];
                                if (band_valid)
                                    band_step <= band_quotient > 10'd511 ? 9'd511 : band_quotient[8:0];
                                done_gain  <= 1'b1;
                                go          = 1'b1;
                                go_to       = GEAR_SHIFT;
                            end
                        endcase
                    end

                    // GEAR SHIFT
                    // Three steps to the final gear. Only the gains change,
                    // so the integrator carries on.
                    GEAR_SHIFT: begin
                        if (phase == 0) begin
                            target_goal <= LOCK_TARGET;
                            gear   <= 2'd0;
                            timer  <= '0;
                            phase  <= 4'd1;
                        end else if (timer == 8'd29) begin
                            timer <= '0;
                            if (gear == 2'd3) begin
                                go    = 1'b1;
                                go_to = LOCK_DETECT;
                            end else begin
                                gear <= gear + 2'd1;
                            end
                        end
                    end

                    // LOCK DETECT
                    LOCK_DETECT: begin
                        if (phase == 0) begin
                            gear     <= 2'd3;
                            target_goal <= LOCK_TARGET;
                            lock_run <= '0;
                            phase    <= 4'd1;
                        end else if (in_range && count >= LOCK_TARGET - 7'd2 && count <= LOCK_TARGET + 7'd2) begin
                            lock_run <= lock_run + 5'd1;
                            if (lock_run == 5'd15) begin
                                locked       <= 1'b1;
                                lock_reached <= 1'b1;
                                go            = 1'b1;
                                go_to         = LOCKED;
                            end
                        end else begin
                            lock_run <= '0;
                        end
                    end

                    // LOCKED
                    // A code saturated for four cycles is a lost lock, and
                    // the loop restarts from the frequency lock. An
                    // integrator near an end steps the band toward the
                    // middle and moves the integrator by the measured bank
                    // step, which keeps the frequency.
                    LOCKED: begin
                        if (phase == 0) begin
                            saturated_run <= '0;
                            band_holdoff  <= '0;
                            phase         <= 4'd1;
                        end else begin
                            saturated_run <= saturated ? saturated_run + 3'd1 : 3'd0;
                            if (band_holdoff != 0)
                                band_holdoff <= band_holdoff - 6'd1;

                            if (saturated_run == 3'd3) begin
                                lost_lock <= 1'b1;
                                locked    <= 1'b0;
                                go         = 1'b1;
                                go_to      = FLL;
                            end else if (band_holdoff == 0 && integral <= limit_low && bank != 5'd31) begin
                                bank         <= bank + 5'd1;
                                stepped      <= 1'b1;
                                last_up      <= 1'b1;
                                value         = int'(integral) + int'(band_step);
                                preset       <= 1'b1;
                                preset_code  <= 9'(value > 511 ? 511 : value);
                                band_holdoff <= 6'd63;
                            end else if (band_holdoff == 0 && integral >= limit_high && bank != 5'd0) begin
                                bank         <= bank - 5'd1;
                                stepped      <= 1'b1;
                                last_up      <= 1'b0;
                                value         = int'(integral) - int'(band_step);
                                preset       <= 1'b1;
                                preset_code  <= 9'(value < 0 ? 0 : value);
                                band_holdoff <= 6'd63;
                            end
                        end
                    end

                    // HOLDOVER
                    // The filter holds the restored code until REF is back,
                    // then the caught loss is cleared and the sequence
                    // resumes at its first unfinished step.
                    HOLDOVER: begin
                        case (phase)
                            4'd0: begin
                                timer <= '0;
                                phase <= 4'd1;
                            end
                            4'd1: if (!ref_lost_level && timer >= 8'd2) begin
                                lost_clear <= 1'b1;
                                phase      <= 4'd2;
                            end
                            default: begin
                                if (ref_lost_level) begin
                                    timer <= '0;
                                    phase <= 4'd1;
                                end else if (!ref_lost_caught && timer >= 8'd3) begin
                                    go    = 1'b1;
                                    go_to = resume_step(done_settle, done_band, done_fll);
                                end else begin
                                    lost_clear <= 1'b1;
                                end
                            end
                        endcase
                    end

                    default: ;
                endcase
            end

            // A sequence ends in lock and begins at an accepted N, at the
            // resume after a dropout, at a lost lock and at a hand-over back
            // to the FLL (at most two, then cal_fail), and every budget
            // starts afresh; a lock holds none spent.
            if (go) begin
                state <= go_to;
                timer <= '0;
                phase <= '0;
                hush  <= '0;
                if (new_sequence || go_to == LOCKED || state == HOLDOVER || state == LOCKED)
                    spent <= '0;
            end
        end
    end

endmodule
