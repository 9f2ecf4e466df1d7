// Start-up, band search, lock detection and reference watchdog of the dayguard PLL.

`default_nettype none

module pll_ctrl #(
    parameter int BIAS_NS = 500,          // bias and oscillator start, filter bypassed; 0.49 us measured at ss
    parameter int PRESET_NS = 500,        // vtune preset into the 60 pF filter
    parameter int SETTLE_NS = 64,         // band settling before each search window
    parameter int LOCK_TIMEOUT_NS = 2000  // closed loop to locked
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        late,
    input  logic [10:0] cnt,
    input  logic        wd,
    input  logic        vtune_low,
    input  logic        vtune_high,
    input  logic        pfd_reset_b,
    input  logic [1:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,
    output logic [3:0]  band,
    output logic        hard,
    output logic        filt,
    output logic        s_sel,
    output logic        cp_en,
    output logic        preset,
    output logic        cal_gate,
    output logic        div_rst,
    output logic        vco_en,
    output logic        locked,
    output logic        ref_lost
);

    // TIMING
    localparam int CLOCK_NS = 10;
    localparam int BIAS_CYCLES = (BIAS_NS + CLOCK_NS - 1) / CLOCK_NS;
    localparam int PRESET_CYCLES = (PRESET_NS + CLOCK_NS - 1) / CLOCK_NS;
    localparam int START_CYCLES = BIAS_CYCLES > PRESET_CYCLES ? BIAS_CYCLES : PRESET_CYCLES;
    localparam int SETTLE_CYCLES = (SETTLE_NS + CLOCK_NS - 1) / CLOCK_NS;
    localparam int LOCK_CYCLES = (LOCK_TIMEOUT_NS + CLOCK_NS - 1) / CLOCK_NS;
    localparam int GATE_CYCLES = 32;      // 64 reference cycles
    localparam int READ_CYCLES = 2;       // ripple count settles
    localparam int AGREE_COUNTS = 1;      // a steady oscillator reads within one count at any gate phase
    localparam int WINDOWS_MAX = 4;       // windows on one code
    localparam int REPEATS_MAX = 4;       // windows a search may add beyond two a decision
    localparam int RESTARTS_MAX = 3;      // restarts without a lock before cal_fail
    localparam int WAIT_CYCLES = 16;      // last window to closing, longer than the latest search-time trip
    localparam int EDGE_COUNTS_MAX = 152; // most counts one gap can add unseen by wd, 5.2 to 7.2 GHz
    localparam int WINDOW_CYCLES = 32;    // 64 reference cycles
    localparam int TIMER_BITS = 16;

    typedef enum logic [3:0] {
        OFF, START, PRESET, SETTLE, GATE, READ, WAIT, HOLD, CLOSE, LOCKED, TRACK, FAIL
    } state_t;

    // REFERENCE EDGES
    // The lowest bit of the reference count is the 100 MHz controller clock. Bit 3 is the toggle that the
    // divider bit's watchdog samples.
    logic [3:0] ref_count;
    logic       clk;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) ref_count <= '0;
        else ref_count <= ref_count + 4'd1;

    assign clk = ref_count[0];

    // WATCHDOGS
    logic fb_gate, fb_trip, wd_trip, trip, trip_ack;
    logic wd_armed;

    pll_ctrl_fb_watchdog fb_watchdog (
        .fb(fb), .rst_n(rst_n), .pfd_reset_b(pfd_reset_b), .clear(trip_ack), .gate(fb_gate), .trip(fb_trip)
    );

    // The divider bit runs only while fb is stopped, and the PFD never resets then. wd_armed is a flop, so the
    // watchdog's asynchronous reset can't glitch, and it falls with the synchronised trip, which clears the trip.
    pll_ctrl_search_watchdog wd_watchdog (
        .wd(wd), .rst_n(rst_n & wd_armed), .toggle(ref_count[3]), .trip(wd_trip)
    );

    assign trip = fb_trip | wd_trip;

    // FEEDBACK COUNT
    logic [6:0] fb_count, fb_gray, fb_gray_s1, fb_gray_s2;

    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n) begin
            fb_count <= '0;
            fb_gray <= '0;
        end else begin
            fb_count <= fb_count + 7'd1;
            fb_gray <= (fb_count + 7'd1) ^ ((fb_count + 7'd1) >> 1);
        end

    // Sampled on the falling reference edge, half a period away from fb edges in lock.
    always_ff @(negedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            fb_gray_s1 <= '0;
            fb_gray_s2 <= '0;
        end else begin
            fb_gray_s1 <= fb_gray;
            fb_gray_s2 <= fb_gray_s1;
        end

    function automatic logic [6:0] gray_to_binary(input logic [6:0] gray);
        logic [6:0] binary;
        binary[6] = gray[6];
        for (int i = 5; i >= 0; i--) binary[i] = binary[i + 1] ^ gray[i];
        return binary;
    endfunction

    // SYNCHRONISERS
    logic [1:0] late_s, low_s, high_s, trip_s;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            late_s <= '0;
            low_s <= '0;
            high_s <= '0;
            trip_s <= '0;
        end else begin
            late_s <= {late_s[0], late};
            low_s <= {low_s[0], vtune_low};
            high_s <= {high_s[0], vtune_high};
            trip_s <= {trip_s[0], trip};
        end

    wire trip_seen = trip_s[1] & ~trip_ack;

    // REGISTERS
    logic       enable_q, hard_q, n32_q, manual_q;
    logic [3:0] manual_code;
    logic       lost_q, cal_done_q, cal_fail_q, ref_lost_q;
    logic       recal;
    logic       hard_seen, n32_seen;

    wire write_ctrl = reg_we && reg_addr == 2'd0;
    wire write_band = reg_we && reg_addr == 2'd1;
    wire write_status = reg_we && reg_addr == 2'd2;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable_q <= 1'b1;
            hard_q <= 1'b1;
            n32_q <= 1'b1;
            manual_q <= 1'b0;
            manual_code <= '0;
            recal <= 1'b0;
        end else begin
            recal <= write_ctrl && reg_wdata[3];
            if (write_ctrl) begin
                enable_q <= reg_wdata[0];
                hard_q <= reg_wdata[1];
                n32_q <= reg_wdata[2];
                manual_q <= reg_wdata[4];
            end
            if (write_band) manual_code <= reg_wdata[3:0];
        end

    always_comb
        case (reg_addr)
            2'd0: reg_rdata = {3'b000, manual_q, 1'b0, n32_q, hard_q, enable_q};
            2'd1: reg_rdata = {4'b0000, band};
            2'd2: reg_rdata = {3'b000, ref_lost, cal_fail_q, cal_done_q, lost_q, locked};
            default: reg_rdata = '0;
        endcase

    // LOCK DETECTOR
    state_t                state;
    wire                   mode_change = hard_q != hard_seen;
    logic [4:0]            run;
    logic [6:0]            fb_mark;
    logic                  window_end, window_equal;
    wire                   closed = state == CLOSE || state == LOCKED || state == TRACK;
    wire                   searching = state == START || state == PRESET || state == SETTLE || state == GATE
                                       || state == READ || state == WAIT || state == HOLD;
    wire                   clean = ~late_s[1] & ~low_s[1] & ~high_s[1];
    wire [6:0]             fb_now = gray_to_binary(fb_gray_s2);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            run <= '0;
            fb_mark <= '0;
            window_end <= 1'b0;
            window_equal <= 1'b0;
        end else begin
            window_end <= 1'b0;
            if (!closed || !clean || mode_change) begin
                run <= '0;
                fb_mark <= fb_now;
            end else if (run == 5'(WINDOW_CYCLES - 1)) begin
                run <= '0;
                fb_mark <= fb_now;
                window_end <= 1'b1;
                window_equal <= 7'(fb_now - fb_mark) == 7'(2 * WINDOW_CYCLES);
            end else begin
                run <= run + 5'd1;
            end
        end

    // The window result is registered a cycle late, so that cycle must be clean too.
    wire qualified = window_end && window_equal && clean;
    wire lost_now = late_s[1] || window_end && !window_equal;

    // SEQUENCER
    logic [TIMER_BITS-1:0] timer;
    logic [2:0]            decision;
    logic [3:0]            code, trial;
    logic [10:0]           count_keep, count_last;
    logic [1:0]            windows_done;
    logic [2:0]            repeats;
    logic [1:0]            restarts;
    logic                  retry;
    logic                  bias_ok;
    logic                  locked_q, cp_en_q, preset_q, cal_gate_q, div_rst_q, vco_en_q, filt_q;
    logic [3:0]            band_q;
    wire [10:0]            target = n32_q ? 11'd1024 : 11'd992;
    wire                   fast = cnt >= target;

    // two counts agree when they differ by AGREE_COUNTS or less either way
    wire [10:0]            spread = cnt - count_last + 11'(AGREE_COUNTS);
    wire                   agree = spread <= 11'(2 * AGREE_COUNTS);

    function automatic logic [10:0] distance(input logic [10:0] a, input logic [10:0] b);
        return a > b ? a - b : b - a;
    endfunction

    // Each missing reference edge adds 13 to 18 counts between 5.2 and 7.2 GHz, so one edge reads 12 to 19 and
    // two or more read 25 or more. A gap worth more than EDGE_COUNTS_MAX always trips the search watchdog, so a
    // larger disagreement comes from the count. 20 to 24 counts fit no whole number of edges.
    wire [10:0]            difference = distance(cnt, count_last);
    wire                   edge_like = difference >= 11'd12 && difference <= 11'd19
                                       || difference >= 11'd25 && difference <= 11'(EDGE_COUNTS_MAX);
    // Once the search has used its repeats, a disagreement ends the decision as its fourth window would.
    wire                   out_of_windows = windows_done == 2'(WINDOWS_MAX - 1) || repeats == 3'(REPEATS_MAX);

    // cal_fail holds until recal, n32 or enable, so a trip seen there sets ref_lost and is cleared, nothing more
    wire restart = recal || n32_q != n32_seen;
    wire fault_restart = (trip_seen || retry) && state != FAIL;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= OFF;
            timer <= '0;
            decision <= '0;
            code <= '0;
            trial <= '0;
            count_keep <= '0;
            count_last <= '0;
            windows_done <= '0;
            repeats <= '0;
            restarts <= '0;
            retry <= 1'b0;
            bias_ok <= 1'b0;
            locked_q <= 1'b0;
            cp_en_q <= 1'b0;
            preset_q <= 1'b0;
            cal_gate_q <= 1'b0;
            div_rst_q <= 1'b1;
            vco_en_q <= 1'b1;
            wd_armed <= 1'b1;
            filt_q <= 1'b0;
            band_q <= '0;
            lost_q <= 1'b0;
            cal_done_q <= 1'b0;
            cal_fail_q <= 1'b0;
            ref_lost_q <= 1'b0;
            trip_ack <= 1'b0;
            hard_seen <= 1'b1;
            n32_seen <= 1'b1;
        end else begin
            trip_ack <= trip_s[1];
            wd_armed <= vco_en_q && div_rst_q && !trip_s[1];
            retry <= 1'b0;
            hard_seen <= hard_q;
            n32_seen <= n32_q;
            timer <= timer + 1'b1;
            filt_q <= hard_q & bias_ok;

            // write 1 to clear, a new event wins
            if (write_status && reg_wdata[1]) lost_q <= 1'b0;
            if (write_status && reg_wdata[4]) ref_lost_q <= 1'b0;
            if (trip_seen) ref_lost_q <= 1'b1;

            if (!enable_q) begin
                state <= OFF;
                restarts <= '0;
                bias_ok <= 1'b0;
                locked_q <= 1'b0;
                cp_en_q <= 1'b0;
                preset_q <= 1'b0;
                cal_gate_q <= 1'b0;
                div_rst_q <= 1'b1;
                vco_en_q <= 1'b0;
                filt_q <= 1'b0;
            end else if (state == OFF || restart || fault_restart) begin
                // acquisition from the top, bias kept once settled
                state <= state_t'(bias_ok ? PRESET : START);
                timer <= '0;
                locked_q <= 1'b0;
                cp_en_q <= 1'b0;
                preset_q <= 1'b1;
                cal_gate_q <= 1'b0;
                div_rst_q <= 1'b1;
                vco_en_q <= 1'b1;
                cal_done_q <= 1'b0;
                cal_fail_q <= 1'b0;
                restarts <= fault_restart ? restarts + 2'd1 : 2'd0;

                // a reference that keeps failing ends in cal_fail, with the pump off and vtune preset
                if (fault_restart && restarts == 2'(RESTARTS_MAX)) begin
                    state <= FAIL;
                    cal_fail_q <= 1'b1;
                    restarts <= restarts;
                end
            end else if (mode_change && closed) begin
                state <= CLOSE;
                timer <= '0;
                locked_q <= 1'b0;
            end else if (mode_change && searching) begin
                state <= state_t'(bias_ok ? PRESET : START);
                timer <= '0;
                cal_gate_q <= 1'b0;
            end else begin
                case (state)
                    START: begin
                        if (timer == TIMER_BITS'(BIAS_CYCLES - 1)) bias_ok <= 1'b1;
                        if (timer >= TIMER_BITS'(START_CYCLES - 1)) begin
                            bias_ok <= 1'b1;
                            state <= PRESET;
                            timer <= TIMER_BITS'(PRESET_CYCLES);
                        end
                    end
                    PRESET: begin
                        if (timer >= TIMER_BITS'(PRESET_CYCLES - 1)) begin
                            timer <= '0;
                            if (manual_q) begin
                                band_q <= manual_code;
                                state <= CLOSE;
                                preset_q <= 1'b0;
                                div_rst_q <= 1'b0;
                                cp_en_q <= 1'b1;
                            end else begin
                                decision <= '0;
                                windows_done <= '0;
                                repeats <= '0;
                                code <= '0;
                                trial <= 4'b1000;
                                band_q <= 4'b1000;
                                state <= SETTLE;
                            end
                        end
                    end
                    SETTLE: begin
                        if (timer >= TIMER_BITS'(SETTLE_CYCLES - 1)) begin
                            timer <= '0;
                            cal_gate_q <= 1'b1;
                            state <= GATE;
                        end
                    end
                    GATE: begin
                        if (timer == TIMER_BITS'(GATE_CYCLES - 1)) begin
                            timer <= '0;
                            cal_gate_q <= 1'b0;
                            state <= READ;
                        end
                    end
                    READ: begin
                        if (timer == TIMER_BITS'(READ_CYCLES - 1)) begin
                            timer <= '0;
                            count_last <= cnt;
                            windows_done <= windows_done + 2'd1;
                            if (windows_done == 2'd0 || !agree) begin
                                // A decision is taken only from two windows in a row that agree, because a
                                // missing reference edge stretches a window and reads as 100 MHz fast.
                                if (windows_done != 2'd0 && out_of_windows) begin
                                    // missing reference edges are a reference fault, not a loss of lock
                                    if (edge_like) begin
                                        retry <= 1'b1;
                                        ref_lost_q <= 1'b1;
                                    end else begin
                                        // Drift and count faults wait as long as the loop would before
                                        // closing, so the late trip of a long gap still restarts the search.
                                        state <= HOLD;
                                    end
                                end else begin
                                    // No settling on the same code. The gate rises a cycle after the read, so
                                    // the count's own clear, which follows the gate through the first ckw flop,
                                    // never meets the edge that samples cnt.
                                    if (windows_done != 2'd0) repeats <= repeats + 3'd1;
                                    timer <= TIMER_BITS'(SETTLE_CYCLES - 1);
                                    state <= SETTLE;
                                end
                            end else begin
                                windows_done <= '0;
                                decision <= decision + 3'd1;
                                state <= SETTLE;
                                if (decision < 3'd3) begin
                                    // a fast count keeps the bit: more capacitance, lower frequency
                                    code <= fast ? trial : code;
                                    trial <= (fast ? trial : code) | (4'b0100 >> decision);
                                    band_q <= (fast ? trial : code) | (4'b0100 >> decision);
                                end else if (decision == 3'd3) begin
                                    code <= fast ? trial : code;
                                    count_keep <= cnt;
                                    if (fast && trial == 4'd15) begin
                                        band_q <= trial;
                                        state <= WAIT;
                                    end else begin
                                        // the neighbour not measured yet
                                        trial <= fast ? trial + 4'd1 : code;
                                        band_q <= fast ? trial + 4'd1 : code;
                                    end
                                end else begin
                                    // final choice between code and code + 1, nearer count wins
                                    if (trial == code) band_q <= distance(count_keep, target) < distance(cnt, target)
                                                                 ? code + 4'd1 : code;
                                    else band_q <= distance(cnt, target) < distance(count_keep, target)
                                                   ? trial : code;
                                    state <= WAIT;
                                end
                            end
                        end
                    end
                    WAIT: begin
                        // A gap in the last window can trip the search watchdog after the reference is back, and
                        // closing the loop disarms it, so the loop closes only once such a trip would be seen.
                        if (timer == TIMER_BITS'(WAIT_CYCLES - 1)) begin
                            timer <= '0;
                            state <= CLOSE;
                            preset_q <= 1'b0;
                            div_rst_q <= 1'b0;
                            cp_en_q <= 1'b1;
                        end
                    end
                    HOLD: begin
                        if (timer == TIMER_BITS'(WAIT_CYCLES - 1)) begin
                            state <= FAIL;
                            cal_fail_q <= 1'b1;
                        end
                    end
                    CLOSE: begin
                        if (qualified) begin
                            state <= LOCKED;
                            locked_q <= 1'b1;
                            cal_done_q <= 1'b1;
                            restarts <= '0;
                        end else if (timer >= TIMER_BITS'(LOCK_CYCLES - 1)) begin
                            state <= FAIL;
                            cal_fail_q <= 1'b1;
                            cp_en_q <= 1'b0;
                        end
                    end
                    LOCKED: begin
                        if (lost_now) begin
                            state <= TRACK;
                            locked_q <= 1'b0;
                            lost_q <= 1'b1;
                        end
                    end
                    TRACK: begin
                        if (qualified) begin
                            state <= LOCKED;
                            locked_q <= 1'b1;
                        end
                    end
                    default: ;
                endcase
            end
        end

    // OUTPUTS
    // A trip acts at once, because the controller's own clock has stopped with the reference.
    assign locked = locked_q & ~trip;
    assign ref_lost = ref_lost_q | trip;
    assign cp_en = cp_en_q & ~fb_gate & ~trip;
    assign band = manual_q && closed ? manual_code : band_q;
    assign hard = hard_q;
    assign filt = filt_q;
    assign s_sel = n32_q;
    assign preset = preset_q;
    assign cal_gate = cal_gate_q;
    assign div_rst = div_rst_q;
    assign vco_en = vco_en_q;

endmodule

// Edges of the divider bit since the reference toggle was last seen to move. The toggle changes every eighth
// reference edge (40 ns), longer than a wd period while the oscillator runs above 3.2 GHz, so every level is
// sampled and no ratio of the two clocks can hide the reference. Below 9.5 GHz at most two wd edges pass between
// seen changes, so the third trips.
module pll_ctrl_search_watchdog (
    input  logic wd,
    input  logic rst_n,
    input  logic toggle,
    output logic trip
);

    // RESET RELEASE
    logic [1:0] release_sync;
    wire        run_n = release_sync[1];

    always_ff @(posedge wd or negedge rst_n)
        if (!rst_n) release_sync <= '0;
        else release_sync <= {release_sync[0], 1'b1};

    // TOGGLE
    logic [1:0] sync;
    logic       seen;
    logic [2:0] edges_left;     // wd edges without a seen change before the trip
    wire        moved = sync[1] != seen;

    // After a reset the synchroniser fills and the toggle's first level may match the reset value, which puts
    // the first seen change up to seven wd edges out, so the count starts at 7 and not at 2.
    always_ff @(posedge wd or negedge run_n)
        if (!run_n) begin
            sync <= '0;
            seen <= 1'b0;
            edges_left <= 3'd7;
            trip <= 1'b0;
        end else begin
            sync <= {sync[0], toggle};
            seen <= sync[1];
            if (moved) edges_left <= 3'd2;
            else if (edges_left != 3'd0) edges_left <= edges_left - 3'd1;
            if (!moved && edges_left == 3'd0) trip <= 1'b1;
        end

endmodule

// Edges of fb since the PFD last reset its state flops, which are the fb edges no reference edge has answered.
// A reference edge alone can't clear the count, because fb may lag one reference edge and lead the next.
module pll_ctrl_fb_watchdog (
    input  logic fb,
    input  logic rst_n,
    input  logic pfd_reset_b,
    input  logic clear,
    output logic gate,
    output logic trip
);

    logic [1:0] count;
    wire        count_rst_n = rst_n & pfd_reset_b;
    wire        trip_rst_n = rst_n & ~clear;

    always_ff @(posedge fb or negedge count_rst_n)
        if (!count_rst_n) count <= '0;
        else if (count != 2'd3) count <= count + 2'd1;

    always_ff @(posedge fb or negedge trip_rst_n)
        if (!trip_rst_n) trip <= 1'b0;
        else if (count == 2'd2) trip <= 1'b1;

    assign gate = count >= 2'd2;

endmodule

`default_nettype wire
