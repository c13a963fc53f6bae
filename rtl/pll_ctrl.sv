// ------------------------------------------------------------------------------
// pll_ctrl.sv    start-up, calibration, lock detect and registers
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module pll_ctrl (
    input  logic        ref62,
    input  logic        fb62,
    input  logic        rst_n,
    input  logic        rate,

    output logic        pd,
    output logic [3:0]  band,
    output logic [3:0]  trim,
    output logic        preset_en,
    output logic        preset_sel,
    output logic        cp_en,
    output logic        lock,
    output logic        ref_lost,
    output logic        rate_sel,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        pslverr
);

    // ==========================================================================
    // Constants
    // ==========================================================================

    // Last timer value of each step, in REF62 cycles
    localparam logic [11:0] POWERUP_LAST       = 12'd175;
    localparam logic [11:0] SEARCH_SETTLE_LAST = 12'd31;
    localparam logic [11:0] SEARCH_WINDOW_LAST = 12'd199;
    localparam logic [11:0] TRIM_SETTLE_LAST   = 12'd95;
    localparam logic [11:0] TRIM_WINDOW_LAST   = 12'd1899;
    localparam logic [11:0] CLOSE_LAST         = 12'd175;
    localparam logic [8:0]  LOCK_LAST          = 9'd255;

    // Counts of both FB62 edges, one per feedback period in either mode
    localparam logic [15:0] SEARCH_TARGET      = 16'd400;
    localparam logic [15:0] TRIM_TARGET        = 16'd3800;
    localparam logic [16:0] DCOUNT_FLOOR       = 17'd16;
    localparam logic [4:0]  TRIM_BASE          = 5'd12;

    // FB62 cycles without a REF62 beat before REF_LOST
    localparam logic [5:0]  QUIET_LIMIT        = 6'd32;

    // Register defaults. GAIN is the design's Icp*|Kvco| over the detector's
    // measured gain of 1.17 to 1.18 near lock, in counts of the 1900-cycle
    // trim windows, which puts the trimmed crossover at 2.92 MHz in both modes.
    localparam logic [7:0]  MARGIN_DEFAULT     = 8'd2;
    localparam logic [15:0] GAIN_DEFAULT       = 16'd1444;

    // Register map (paddr is a register index)
    localparam logic [3:0]  ADDR_CTRL          = 4'd0;
    localparam logic [3:0]  ADDR_BAND_MARGIN   = 4'd1;
    localparam logic [3:0]  ADDR_BAND_SET      = 4'd2;
    localparam logic [3:0]  ADDR_TRIM_SET      = 4'd3;
    localparam logic [3:0]  ADDR_STATUS        = 4'd4;
    localparam logic [3:0]  ADDR_BAND          = 4'd5;
    localparam logic [3:0]  ADDR_TRIM          = 4'd6;
    localparam logic [3:0]  ADDR_COUNT_L       = 4'd7;
    localparam logic [3:0]  ADDR_COUNT_H       = 4'd8;
    localparam logic [3:0]  ADDR_GAIN          = 4'd9;

    typedef enum logic [3:0] {
        POWERUP,
        SEARCH_SETTLE,
        SEARCH_COUNT,
        LOW_SETTLE,
        LOW_COUNT,
        HIGH_SETTLE,
        HIGH_COUNT,
        TRIM_FIT,
        TRIM_CHECK,
        CLOSE,
        TRACK,
        FAILED
    } state_t;

    // ==========================================================================
    // Reset synchronisers, one for each clock and edge
    // ==========================================================================

    logic [1:0] ref_reset_chain;
    logic [1:0] rise_reset_chain;
    logic [1:0] fall_reset_chain;
    logic       ref_rst_n;
    logic       rise_rst_n;
    logic       fall_rst_n;

    always_ff @(posedge ref62 or negedge rst_n)
        if (!rst_n) ref_reset_chain <= 2'b00;
        else        ref_reset_chain <= {ref_reset_chain[0], 1'b1};

    always_ff @(posedge fb62 or negedge rst_n)
        if (!rst_n) rise_reset_chain <= 2'b00;
        else        rise_reset_chain <= {rise_reset_chain[0], 1'b1};

    always_ff @(negedge fb62 or negedge rst_n)
        if (!rst_n) fall_reset_chain <= 2'b00;
        else        fall_reset_chain <= {fall_reset_chain[0], 1'b1};

    assign ref_rst_n  = ref_reset_chain[1];
    assign rise_rst_n = rise_reset_chain[1];
    assign fall_rst_n = fall_reset_chain[1];

    // ==========================================================================
    // Reference mode
    // ==========================================================================

    // RATE is sampled on every REF62 edge while the REF62 domain is held in
    // reset, up to its release, and kept until the next reset. The flop has no
    // reset, so that the mode comes from the pin even when REF starts only
    // after RST_N rises.
    logic rate_q;

    always_ff @(posedge ref62)
        if (!ref_rst_n) rate_q <= rate;

    // ==========================================================================
    // FB62 domain: edge counters
    // ==========================================================================

    logic [15:0] rise_binary;
    logic [15:0] rise_gray;
    logic [15:0] fall_binary;
    logic [15:0] fall_gray;
    logic [15:0] rise_next;
    logic [15:0] fall_next;

    assign rise_next = rise_binary + 16'd1;
    assign fall_next = fall_binary + 16'd1;

    always_ff @(posedge fb62 or negedge rise_rst_n)
        if (!rise_rst_n) begin
            rise_binary <= '0;
            rise_gray   <= '0;
        end else begin
            rise_binary <= rise_next;
            rise_gray   <= rise_next ^ (rise_next >> 1);
        end

    always_ff @(negedge fb62 or negedge fall_rst_n)
        if (!fall_rst_n) begin
            fall_binary <= '0;
            fall_gray   <= '0;
        end else begin
            fall_binary <= fall_next;
            fall_gray   <= fall_next ^ (fall_next >> 1);
        end

    // ==========================================================================
    // FB62 domain: REF activity watchdog
    // ==========================================================================

    // A loss flips lost_toggle, and REF_LOST holds until REF62 returns the
    // same toggle, so LOCK cannot rise again before the REF62 side has seen it
    logic       ref_beat;
    logic       lost_seen;
    logic [1:0] beat_sync;
    logic       beat_last;
    logic [5:0] quiet;
    logic       quiet_timeout;
    logic       timeout_last;
    logic       lost_toggle;
    logic [1:0] ack_sync;
    logic       ref_lost_q;

    assign quiet_timeout = (quiet == QUIET_LIMIT);

    always_ff @(posedge fb62 or negedge rise_rst_n)
        if (!rise_rst_n) begin
            beat_sync    <= 2'b00;
            beat_last    <= 1'b0;
            quiet        <= '0;
            timeout_last <= 1'b0;
            lost_toggle  <= 1'b0;
            ack_sync     <= 2'b00;
            ref_lost_q   <= 1'b0;
        end else begin
            beat_sync <= {beat_sync[0], ref_beat};
            beat_last <= beat_sync[1];

            if (beat_sync[1] != beat_last) quiet <= '0;
            else if (!quiet_timeout)       quiet <= quiet + 6'd1;

            timeout_last <= quiet_timeout;
            if (quiet_timeout && !timeout_last)
                lost_toggle <= ~lost_toggle;

            ack_sync   <= {ack_sync[0], lost_seen};
            ref_lost_q <= quiet_timeout || (lost_toggle != ack_sync[1]);
        end

    // ==========================================================================
    // REF62 domain: synchronised counts and edge difference
    // ==========================================================================

    logic [2:0]  beat_count;
    logic [15:0] rise_meta;
    logic [15:0] rise_stable;
    logic [15:0] fall_meta;
    logic [15:0] fall_stable;
    logic [1:0]  lost_sync;
    logic [15:0] rise_count;
    logic [15:0] fall_count;
    logic [15:0] fb_total;
    logic [14:0] ref_cycles;
    logic [15:0] edge_difference;
    logic        ref_lost_event;

    // Gray to binary, each bit the parity of the bits above it
    for (genvar i = 0; i < 16; i++) begin : gray_decode
        assign rise_count[i] = ^(rise_stable >> i);
        assign fall_count[i] = ^(fall_stable >> i);
    end

    assign ref_beat       = beat_count[2];
    assign ref_lost_event = (lost_sync[1] != lost_seen);

    always_ff @(posedge ref62 or negedge ref_rst_n)
        if (!ref_rst_n) begin
            beat_count      <= '0;
            rise_meta       <= '0;
            rise_stable     <= '0;
            fall_meta       <= '0;
            fall_stable     <= '0;
            lost_sync       <= 2'b00;
            fb_total        <= '0;
            ref_cycles      <= '0;
            edge_difference <= '0;
        end else begin
            beat_count      <= beat_count + 3'd1;
            rise_meta       <= rise_gray;
            rise_stable     <= rise_meta;
            fall_meta       <= fall_gray;
            fall_stable     <= fall_meta;
            lost_sync       <= {lost_sync[0], lost_toggle};
            fb_total        <= rise_count + fall_count;
            ref_cycles      <= ref_cycles + 15'd1;
            edge_difference <= fb_total - {ref_cycles, 1'b0};
        end

    // ==========================================================================
    // REF62 domain: registers written by the APB port
    // ==========================================================================

    logic        apb_access;
    logic        apb_write;
    logic        addr_mapped;
    logic        addr_read_only;
    logic        ctrl_auto;
    logic        ctrl_band_override;
    logic        ctrl_trim_override;
    logic [7:0]  band_margin;
    logic [3:0]  band_set;
    logic [3:0]  trim_set;
    logic [15:0] gain;
    logic        restart;
    logic        status_write;

    assign apb_access     = psel && penable;
    assign addr_mapped    = (paddr <= ADDR_GAIN);
    assign addr_read_only = (paddr == ADDR_BAND) || (paddr == ADDR_TRIM) ||
                            (paddr == ADDR_COUNT_L) || (paddr == ADDR_COUNT_H);
    assign apb_write      = apb_access && pwrite && addr_mapped && !addr_read_only;
    assign restart        = apb_write && (paddr == ADDR_CTRL) && pwdata[1];
    assign status_write   = apb_write && (paddr == ADDR_STATUS);

    always_ff @(posedge ref62 or negedge ref_rst_n)
        if (!ref_rst_n) begin
            ctrl_auto          <= 1'b1;
            ctrl_band_override <= 1'b0;
            ctrl_trim_override <= 1'b0;
            band_margin        <= MARGIN_DEFAULT;
            band_set           <= 4'd8;
            trim_set           <= 4'd8;
            gain               <= GAIN_DEFAULT;
        end else if (apb_write) begin
            case (paddr)
                ADDR_CTRL: begin
                    ctrl_auto          <= pwdata[0];
                    ctrl_band_override <= pwdata[2];
                    ctrl_trim_override <= pwdata[3];
                end
                ADDR_BAND_MARGIN: band_margin <= pwdata[7:0];
                ADDR_BAND_SET:    band_set    <= pwdata[3:0];
                ADDR_TRIM_SET:    trim_set    <= pwdata[3:0];
                ADDR_GAIN:        gain        <= pwdata;
                default: ;
            endcase
        end

    // ==========================================================================
    // REF62 domain: sequencer
    // ==========================================================================

    state_t      state;
    logic [11:0] timer;
    logic [15:0] window_start;
    logic [15:0] window_count;
    logic [3:0]  search_base;
    logic [1:0]  search_step;
    logic [3:0]  search_probe;
    logic [3:0]  search_next;
    logic [3:0]  band_q;
    logic [3:0]  trim_q;
    logic [15:0] count_low;
    logic [15:0] count_high;
    logic [16:0] dcount;
    logic [16:0] dcount_now;
    logic [21:0] product;
    logic [21:0] fit_error;
    logic [21:0] best_error;
    logic [3:0]  best_code;
    logic        best_above;
    logic        pd_q;
    logic        preset_en_q;
    logic        preset_sel_q;
    logic        cp_en_q;
    logic        done;
    logic        fail_band;
    logic        fail_dcount;
    logic        fail_trim;
    logic        lock_q;
    logic        armed;
    logic [15:0] anchor;
    logic [15:0] drift;
    logic        slipped;
    logic [8:0]  steady;
    logic        loss_flag;
    logic        ref_lost_flag;
    logic        search_pass;
    logic        trim_saturated;
    logic        calibrating;
    logic        loss;
    logic        recalibrate;

    assign window_count = fb_total - window_start;
    assign dcount_now   = {1'b0, count_low} - {1'b0, window_count};
    assign fit_error    = (product > {6'd0, gain}) ? product - {6'd0, gain}
                                                   : {6'd0, gain} - product;

    // Successive approximation of the number of failing bands. The probe is
    // the highest band that the decisions so far can still leave failing.
    assign search_probe = search_base + ((4'd1 << search_step) - 4'd1);
    assign search_pass  = window_count > (SEARCH_TARGET + {8'd0, band_margin});
    assign search_next  = search_pass ? search_base : search_probe + 4'd1;

    // One count of sampling noise is allowed, a change of two is a slip
    assign drift   = edge_difference - anchor;
    assign slipped = (drift != 16'd0) && (drift != 16'd1) && (drift != 16'hFFFF);

    // Saturated when the best end code still misses by over half a step
    assign trim_saturated = ({best_error, 1'b0} > {6'd0, dcount}) &&
                            (((best_code == 4'd0) && best_above) ||
                             ((best_code == 4'd15) && !best_above));

    // A lost REF voids any count window that spanned it
    assign calibrating = (state != CLOSE) && (state != TRACK) && (state != FAILED);
    assign loss        = lock_q && (ref_lost_event || (armed && slipped));
    assign recalibrate = restart || (loss && ctrl_auto) || (ref_lost_event && calibrating);

    always_ff @(posedge ref62 or negedge ref_rst_n)
        if (!ref_rst_n) begin
            state         <= POWERUP;
            timer         <= '0;
            window_start  <= '0;
            search_base   <= '0;
            search_step   <= 2'd3;
            band_q        <= 4'd7;
            trim_q        <= 4'd8;
            count_low     <= '0;
            count_high    <= '0;
            dcount        <= '0;
            product       <= '0;
            best_error    <= '0;
            best_code     <= '0;
            best_above    <= 1'b0;
            pd_q          <= 1'b1;
            preset_en_q   <= 1'b1;
            preset_sel_q  <= 1'b0;
            cp_en_q       <= 1'b0;
            done          <= 1'b0;
            fail_band     <= 1'b0;
            fail_dcount   <= 1'b0;
            fail_trim     <= 1'b0;
            lock_q        <= 1'b0;
            armed         <= 1'b0;
            anchor        <= '0;
            steady        <= '0;
            loss_flag     <= 1'b0;
            ref_lost_flag <= 1'b0;
            lost_seen     <= 1'b0;
        end else begin
            timer <= timer + 12'd1;

            // Sticky flags, where a set wins over a clear in the same cycle
            if (status_write && pwdata[3]) loss_flag     <= 1'b0;
            if (status_write && pwdata[4]) ref_lost_flag <= 1'b0;
            if (loss)                      loss_flag     <= 1'b1;
            if (ref_lost_event) begin
                lost_seen     <= lost_sync[1];
                ref_lost_flag <= 1'b1;
            end

            if (recalibrate) begin

                // Start again from the power-up wait, oscillator running
                state        <= POWERUP;
                timer        <= '0;
                pd_q         <= 1'b0;
                preset_en_q  <= 1'b1;
                preset_sel_q <= 1'b0;
                cp_en_q      <= 1'b0;
                done         <= 1'b0;
                fail_band    <= 1'b0;
                fail_dcount  <= 1'b0;
                fail_trim    <= 1'b0;
                lock_q       <= 1'b0;
                armed        <= 1'b0;

            end else begin
                case (state)

                    // Power-up
                    POWERUP: begin
                        pd_q         <= 1'b0;
                        preset_en_q  <= 1'b1;
                        preset_sel_q <= 1'b0;
                        if (timer == POWERUP_LAST) begin
                            timer <= '0;
                            if (ctrl_band_override) begin
                                band_q <= band_set;
                                state  <= LOW_SETTLE;
                            end else begin
                                search_base <= 4'd0;
                                search_step <= 2'd3;
                                band_q      <= 4'd7;
                                state       <= SEARCH_SETTLE;
                            end
                        end
                    end

                    // Band search at V_L
                    SEARCH_SETTLE:
                        if (timer == SEARCH_SETTLE_LAST) begin
                            timer        <= '0;
                            window_start <= fb_total;
                            state        <= SEARCH_COUNT;
                        end

                    SEARCH_COUNT:
                        if (timer == SEARCH_WINDOW_LAST) begin
                            timer <= '0;
                            if (search_step == 2'd0) begin
                                band_q <= search_next;
                                state  <= LOW_SETTLE;
                            end else begin
                                search_base <= search_next;
                                search_step <= search_step - 2'd1;
                                band_q      <= search_next + ((4'd1 << (search_step - 2'd1)) - 4'd1);
                                state       <= SEARCH_SETTLE;
                            end
                        end

                    // Trim windows at V_L and V_H
                    LOW_SETTLE:
                        if (timer == SEARCH_SETTLE_LAST) begin
                            timer        <= '0;
                            window_start <= fb_total;
                            state        <= LOW_COUNT;
                        end

                    LOW_COUNT:
                        if (timer == TRIM_WINDOW_LAST) begin
                            timer        <= '0;
                            count_low    <= window_count;
                            preset_sel_q <= 1'b1;
                            state        <= HIGH_SETTLE;
                        end

                    HIGH_SETTLE:
                        if (timer == TRIM_SETTLE_LAST) begin
                            timer        <= '0;
                            window_start <= fb_total;
                            state        <= HIGH_COUNT;
                        end

                    HIGH_COUNT:
                        if (timer == TRIM_WINDOW_LAST) begin
                            timer       <= '0;
                            count_high  <= window_count;
                            dcount      <= dcount_now;
                            product     <= {5'd0, dcount_now} * {17'd0, TRIM_BASE};
                            best_error  <= '1;
                            fail_band   <= (count_low < TRIM_TARGET);
                            fail_dcount <= $signed(dcount_now) < $signed(DCOUNT_FLOOR);
                            state       <= TRIM_FIT;
                        end

                    // Code whose (12 + TRIM) * dcount is nearest the gain constant
                    TRIM_FIT: begin
                        if (fit_error < best_error) begin
                            best_error <= fit_error;
                            best_code  <= timer[3:0];
                            best_above <= (product > {6'd0, gain});
                        end
                        product <= product + {5'd0, dcount};
                        if (timer[3:0] == 4'd15) begin
                            timer <= '0;
                            state <= TRIM_CHECK;
                        end
                    end

                    TRIM_CHECK: begin
                        timer  <= '0;
                        trim_q <= best_code;
                        done   <= 1'b1;
                        if (fail_band || fail_dcount || (trim_saturated && !ctrl_trim_override)) begin
                            fail_trim <= trim_saturated && !ctrl_trim_override;
                            state     <= FAILED;
                        end else begin
                            preset_en_q <= 1'b0;
                            cp_en_q     <= 1'b1;
                            state       <= CLOSE;
                        end
                    end

                    // Loop closed, acquiring
                    CLOSE:
                        if (timer == CLOSE_LAST) begin
                            timer  <= '0;
                            anchor <= edge_difference;
                            steady <= '0;
                            armed  <= 1'b1;
                            state  <= TRACK;
                        end

                    // Lock detect
                    TRACK:
                        if (ref_lost_event) begin
                            lock_q <= 1'b0;
                            anchor <= edge_difference;
                            steady <= '0;
                            armed  <= !lock_q;
                        end else if (armed && slipped) begin
                            if (lock_q) begin
                                lock_q <= 1'b0;
                                armed  <= 1'b0;
                            end else begin
                                anchor <= edge_difference;
                                steady <= '0;
                            end
                        end else if (armed && !lock_q) begin
                            steady <= steady + 9'd1;
                            if (steady == LOCK_LAST) lock_q <= 1'b1;
                        end

                    FAILED: begin
                        preset_en_q  <= 1'b1;
                        preset_sel_q <= 1'b1;
                        cp_en_q      <= 1'b0;
                    end

                    default: state <= FAILED;
                endcase
            end
        end

    // ==========================================================================
    // Outputs
    // ==========================================================================

    // The watchdog gates LOCK directly because the REF62 side stops with REF
    assign pd         = pd_q;
    assign band       = ctrl_band_override ? band_set : band_q;
    assign trim       = ctrl_trim_override ? trim_set : trim_q;
    assign preset_en  = preset_en_q;
    assign preset_sel = preset_sel_q;
    assign cp_en      = cp_en_q;
    assign lock       = lock_q && !ref_lost_q;
    assign ref_lost   = ref_lost_q;
    assign rate_sel   = rate_q;

    // ==========================================================================
    // APB read port
    // ==========================================================================

    assign pready  = 1'b1;
    assign pslverr = apb_access && (!addr_mapped || (pwrite && addr_read_only));

    always_comb begin
        prdata = '0;
        if (psel && !pwrite)
            case (paddr)
                ADDR_CTRL:        prdata = {12'd0, ctrl_trim_override, ctrl_band_override, 1'b0, ctrl_auto};
                ADDR_BAND_MARGIN: prdata = {8'd0, band_margin};
                ADDR_BAND_SET:    prdata = {12'd0, band_set};
                ADDR_TRIM_SET:    prdata = {12'd0, trim_set};
                ADDR_STATUS:      prdata = {7'd0, rate_q, fail_trim, fail_dcount, fail_band, ref_lost_flag,
                                            loss_flag, fail_band || fail_dcount || fail_trim, done, lock_q};
                ADDR_BAND:        prdata = {12'd0, band};
                ADDR_TRIM:        prdata = {12'd0, trim};
                ADDR_COUNT_L:     prdata = count_low;
                ADDR_COUNT_H:     prdata = count_high;
                ADDR_GAIN:        prdata = gain;
                default:          prdata = '0;
            endcase
    end

endmodule
