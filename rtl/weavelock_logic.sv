// weavelock loop logic, reference clock domain
//
// The sequencer takes the DCO from its strap codes to lock through a QFD-steered band search (BAND),
// a fine search with a halving stride (FREQ), a phase pull-in at full integral gain (PHASE) and
// tracking (TRACK). The integral is a 16-bit accumulator read out as acc[15:6], so a change of gain
// never moves the code. In TRACK the band hops by one whenever the fine code leaves 128..895, with the
// accumulator moved by a band step that the logic learns, and a run-length gear speeds the integral up
// on long runs of equal decisions and winds it back at each reversal.

`timescale 1ns / 1ps

module weavelock_logic #(
    parameter int GEAR_RUN    = 14,
    parameter int GEAR_GROWTH = 1,
    parameter int GEAR_CAP    = 1024
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  cal_band,
    input  logic [9:0]  cal_fine,
    input  logic        cal_preset,
    input  logic [9:0]  cal_band_step,
    input  logic        bb_up,
    input  logic        qfd_up,
    input  logic        qfd_dn,
    input  logic [2:0]  reg_addr,
    // No register has a field above bit 11, but the port keeps the 16-bit width of the map
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0] reg_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic [5:0]  band,
    output logic [9:0]  fine,
    output logic [1:0]  m,
    output logic        lock,
    output logic        lol,
    output logic        search_fail
);

    // Sequencer timing, in reference cycles
    localparam int BLANK_CYCLES       = 2;
    localparam int QUIET_CYCLES       = 96;
    localparam int PHASE_WINDOW       = 64;
    localparam int PHASE_RUN          = 8;
    localparam int LOCK_CYCLES        = 64;
    localparam int PRESET_LOCK_CYCLES = 16;
    localparam int LOL_RUN            = 48;
    localparam int TRACK_QFD_BLANK    = 8;
    localparam int RAIL_CYCLES        = 64;
    localparam int HOLD_BLANK_CYCLES  = 8;
    localparam int ENTRY_BLANK_CYCLES = 15;
    localparam int BAND_CAP           = 1250;
    localparam int FREQ_CAP           = 400;
    localparam int PHASE_CAP          = 250;
    localparam int RETURN_LIMIT       = 4;
    localparam int RETURN_CLEAR       = 1024;
    localparam int HOP_SPACING        = 256;
    localparam int FRAME_CYCLES       = 256;

    // Band hop thresholds on the fine code
    localparam logic [9:0] HOP_LOW  = 10'd128;
    localparam logic [9:0] HOP_HIGH = 10'd895;

    // The gear's step is a power of two, held as its exponent
    localparam int GEAR_CAP_SHIFT = $clog2(GEAR_CAP);

    // Two synchronizer edges plus the RESET exit pass between release and the first TRACK cycle, so
    // the preload is short by those three to make lock rise exactly PRESET_LOCK_CYCLES after release.
    localparam int PRESET_GOOD = LOCK_CYCLES - PRESET_LOCK_CYCLES + 3;

    localparam logic [2:0] ADDR_CTRL        = 3'd0;
    localparam logic [2:0] ADDR_BAND_PRESET = 3'd1;
    localparam logic [2:0] ADDR_FINE_PRESET = 3'd2;
    localparam logic [2:0] ADDR_GAINS       = 3'd3;
    localparam logic [2:0] ADDR_STATUS      = 3'd4;
    localparam logic [2:0] ADDR_CODES       = 3'd5;
    localparam logic [2:0] ADDR_HOP         = 3'd6;
    localparam logic [2:0] ADDR_HOP_STATUS  = 3'd7;

    localparam logic [5:0] FINE_CENTRE = 6'h20;
    localparam logic [9:0] FINE_MID    = 10'd512;

    typedef enum logic [2:0] {
        RESET = 3'd0,
        BAND  = 3'd1,
        FREQ  = 3'd2,
        PHASE = 3'd3,
        TRACK = 3'd4,
        FAIL  = 3'd5
    } state_t;

    // Reset synchronizer
    logic [1:0] reset_sync;
    logic       run_n;
    logic       holding;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign run_n   = reset_sync[1];
    assign holding = !(rst_n && run_n);

    // Registers
    logic       enable, relock_enable, preset;
    logic [1:0] m_code;
    logic [5:0] band_preset;
    logic [9:0] fine_preset;
    logic [2:0] k_track;
    logic [5:0] boost;
    logic [9:0] band_step;
    logic       hop_enable, gear_enable;

    wire write_ctrl   = reg_we && reg_addr == ADDR_CTRL;
    wire write_gains  = reg_we && reg_addr == ADDR_GAINS;
    wire write_status = reg_we && reg_addr == ADDR_STATUS;
    wire write_hop    = reg_we && reg_addr == ADDR_HOP;

    wire [9:0] written_step = reg_wdata[9:0];

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            enable        <= 1'b1;
            m_code        <= 2'd1;
            relock_enable <= 1'b1;
            k_track       <= 3'd5;
            boost         <= 6'd32;
            hop_enable    <= 1'b1;
            gear_enable   <= 1'b1;
        end else begin
            if (write_ctrl) begin
                enable        <= reg_wdata[0];
                relock_enable <= reg_wdata[3];
                // m = 3 has no divider setting, so such a write keeps the old ratio
                if (reg_wdata[2:1] != 2'd3) m_code <= reg_wdata[2:1];
            end
            if (write_gains) begin
                k_track <= reg_wdata[2:0];
                boost   <= reg_wdata[8:3];
            end
            if (write_hop) begin
                hop_enable  <= reg_wdata[10];
                gear_enable <= reg_wdata[11];
            end
        end

    // The straps load while the reset is held, so they act as reset values without async-load flops.
    /* verilator lint_off SYNCASYNCNET */
    always_ff @(posedge clk)
        if (!run_n) begin
            band_preset <= cal_band;
            fine_preset <= cal_fine;
            preset      <= cal_preset;
            band_step   <= cal_band_step;
        end else begin
            if (reg_we && reg_addr == ADDR_BAND_PRESET) band_preset <= reg_wdata[5:0];
            if (reg_we && reg_addr == ADDR_FINE_PRESET) fine_preset <= reg_wdata[9:0];
            if (write_ctrl)                             preset      <= reg_wdata[4];
            if (write_hop)                              band_step   <= reg_wdata[9:0];
        end

    // Sequencer state
    state_t      state, state_next;
    logic [10:0] cycles, cycles_next;
    logic        qfd_live;
    logic [6:0]  quiet, quiet_next;
    logic [1:0]  blank, blank_next;
    logic        last_up, last_up_next;
    logic        have_direction, have_direction_next;
    logic [1:0]  reversals, reversals_next;
    logic        up_pending, up_pending_next;
    logic        qfd_up_last;
    logic [3:0]  hold_blank, hold_blank_next;
    logic        wrapped, wrapped_next;
    logic [1:0]  stride_shift, stride_shift_next;
    logic [1:0]  returns, returns_next;
    logic [9:0]  locked_cycles, locked_cycles_next;
    logic [5:0]  run, run_next;
    logic        last_decision;
    logic [6:0]  good, good_next;
    logic [2:0]  net, net_next;
    logic [6:0]  rail, rail_next;
    logic        lock_q, lock_next;
    logic        lol_q, lol_next;

    // Codes
    logic [5:0]  band_code, band_next;
    logic [15:0] acc, acc_next;
    logic [9:0]  fine_code, fine_next;

    // Band hops and the learnt step, in accumulator units
    logic [15:0]        learnt, learnt_next;
    logic [8:0]         hop_wait, hop_wait_next;
    logic               hop_rising, hop_rising_next;
    logic [15:0]        hop_origin, hop_origin_next;
    logic               measuring, measuring_next;
    logic [15:0]        fine_sum, fine_sum_next;
    logic [15:0]        fine_mean;
    logic               window_open, window_open_next;
    logic               window_dirty, window_dirty_next;
    logic [7:0]         frame_cycles, frame_cycles_next;
    logic               frame_dirty, frame_dirty_next;
    logic [15:0]        frame_start, frame_start_next;
    logic signed [16:0] slope, slope_next;
    logic [5:0]         hop_count, hop_count_next;

    // Run-length gear
    localparam int GEAR_COUNT_BITS = $clog2(GEAR_GROWTH + 1);

    logic                       geared, geared_next;
    logic [3:0]                 gear_shift, gear_shift_next;
    logic [GEAR_COUNT_BITS-1:0] gear_count, gear_count_next;
    logic [15:0]                mark, mark_next;

    // Per-cycle terms
    logic        qfd_event;
    logic        reversal;
    logic        hold_seen;
    logic        in_hold;
    logic        range_end;
    logic [5:0]  run_now;
    logic [2:0]  gear;
    logic [3:0]  base_shift;
    logic [3:0]  grown_shift;
    logic [5:0]  run_longer;
    logic [3:0]  step_shift [2];
    logic [15:0] step_sum [2];
    logic        decision_reversal;
    logic        rewind;
    logic        gear_active;
    logic [15:0] integral_acc;
    logic [15:0] rewound_acc;
    logic [15:0] track_acc;
    logic [9:0]  track_fine;
    logic        hop_up, hop_down;
    logic        shift_down;
    logic [16:0] shift_sum;
    logic        shift_room;
    logic [15:0] hopped_acc;
    logic [15:0] hopped_mark;
    logic [9:0]  tracked_fine;
    logic        measure_up;
    logic signed [18:0] step_change;
    logic signed [18:0] step_estimate;
    logic [15:0] stride_sum [2];
    logic [2:0]  net_now;
    logic        fine_at_rail;
    logic        band_at_end;
    logic        long_run;
    logic        fault;
    logic [9:0]  next_fine;
    logic [10:0] boosted [2];
    logic [9:0]  phase_fine [2];
    logic        measure_hops [2];
    logic        phase_rail;
    logic        step_rail [2];
    logic        track_rail;

    // One adder for either direction. Its carry is the overflow going up and the absence of a borrow
    // going down, so the saturation needs no comparator.
    function automatic logic [15:0] add_sat(input logic [15:0] value, input logic [15:0] step,
                                            input logic up);
        logic        carry;
        logic [15:0] sum;
        {carry, sum} = {1'b0, value} + {1'b0, up ? step : ~step} + 17'(!up);
        if (carry == up) return {16{up}};
        return sum;
    endfunction

    // FREQ's stride step for either QFD direction, from registers only. qfd_up comes half a cycle late,
    // so it only picks one of the two sums.
    for (genvar direction = 0; direction < 2; direction++) begin : per_direction
        wire [1:0] shift = stride_shift + 2'(have_direction && direction != int'(last_up));

        assign stride_sum[direction] = add_sat(acc, 16'h1000 >> shift, direction == 1);
    end

    // Integral gain, k = 0 in PHASE
    assign gear       = (state == PHASE) ? 3'd0 : ((k_track > 3'd6) ? 3'd6 : k_track);
    assign base_shift = 4'(3'd6 - gear);
    assign run_now    = (run != 6'd0 && bb_up == last_decision) ? ((run == 6'd63) ? run : run + 6'd1) : 6'd1;

    // Run-length gear. Past GEAR_RUN equal decisions the step doubles every GEAR_GROWTH decisions up to
    // GEAR_CAP. At a reversal in gear the accumulator goes back to the mean of itself and the mark, which
    // removes half of what the run added, because the run only ends once the frequency has overshot by
    // about as much as it was off. The step then halves, and a reversal at the base step leaves the gear.
    always_comb begin
        decision_reversal = run != 6'd0 && bb_up != last_decision;
        geared_next       = 1'b0;
        gear_shift_next   = gear_shift;
        gear_count_next   = '0;
        grown_shift       = geared ? gear_shift : base_shift;
        rewind            = 1'b0;

        if (state == TRACK && gear_enable) begin
            if (geared && decision_reversal) begin
                if (gear_shift > base_shift) begin
                    geared_next     = 1'b1;
                    gear_shift_next = gear_shift - 4'd1;
                    rewind          = 1'b1;
                end
            end else if (run_now > 6'(GEAR_RUN)) begin
                geared_next     = 1'b1;
                gear_count_next = gear_count;
                gear_shift_next = grown_shift;
                if (gear_count == '0) begin
                    if (grown_shift < 4'(GEAR_CAP_SHIFT)) gear_shift_next = grown_shift + 4'd1;
                    gear_count_next = GEAR_COUNT_BITS'(GEAR_GROWTH - 1);
                end else begin
                    gear_count_next = gear_count - 1'b1;
                end
            end else if (geared) begin
                geared_next     = 1'b1;
                gear_count_next = gear_count;
            end
        end

        gear_active = geared || geared_next;
    end

    // The integral's step and sum for either decision, from registers only. bb_up comes half a cycle
    // late, so it only picks one of the two sums.
    assign run_longer = (run == 6'd63) ? run : run + 6'd1;

    always_comb begin
        for (int decision = 0; decision < 2; decision++) begin
            step_shift[decision] = base_shift;
            if (state == TRACK && gear_enable && !(geared && run != 6'd0 && decision != int'(last_decision))) begin
                if (run != 6'd0 && decision == int'(last_decision) && run_longer > 6'(GEAR_RUN))
                    step_shift[decision] = (gear_count == '0 && grown_shift < 4'(GEAR_CAP_SHIFT)) ? grown_shift + 4'd1
                                                                                              : grown_shift;
                else if (geared)
                    step_shift[decision] = gear_shift;
            end
            if (step_shift[decision] < base_shift) step_shift[decision] = base_shift;
            step_sum[decision] = add_sat(acc, 16'd1 << step_shift[decision], decision == 1);
        end
    end

    // Rail and PHASE code out with the boost, for either decision. The first quiet window of PHASE ends
    // in the measurement hop unless a run of PHASE_RUN restarts it, so each decision works out from
    // registers whether it hops, and its one boost adder takes either the hopped code or the integral's.
    for (genvar decision = 0; decision < 2; decision++) begin : per_decision
        wire [9:0] sum_fine  = step_sum[decision][15:6];
        wire       continued  = run != 6'd0 && decision == int'(last_decision);
        wire       window_end = !(continued && run_longer >= 6'(PHASE_RUN)) && quiet == 7'(PHASE_WINDOW - 1);
        wire [9:0] boost_base;

        assign measure_hops[decision] = state == PHASE && !measuring && window_end && hop_enable && shift_room &&
                                        !(phase_rail || cycles == 11'(PHASE_CAP - 1));
        assign boost_base = measure_hops[decision] ? hopped_acc[15:6] : sum_fine;

        assign step_rail[decision]  = sum_fine == 10'd0 || sum_fine == 10'h3FF;
        assign boosted[decision]    = (decision == 1) ? {1'b0, boost_base} + {5'd0, boost} : {1'b0, boost_base} - {5'd0, boost};
        assign phase_fine[decision] = boosted[decision][10] ? {10{decision == 1}} : boosted[decision][9:0];
    end

    // An and-or pick rather than a mux, so that synthesis does not share the two adders again.
    assign integral_acc  = ({16{bb_up}} & step_sum[1]) | ({16{!bb_up}} & step_sum[0]);
    assign rewound_acc   = 16'(({1'b0, acc} + {1'b0, mark}) >> 1);
    assign track_acc     = rewind ? rewound_acc : integral_acc;
    assign track_fine    = track_acc[15:6];

    // Band hops leave the frequency where it was, so band + 1 takes the step off the accumulator. A hop
    // works from the registered accumulator and drops that cycle's decision, which keeps the late
    // bb_up out of the hop's adder and the learning. A hop waits for a cycle without a gear reversal.
    assign hop_up   = hop_enable && hop_wait == 9'd0 && acc[15:6] > HOP_HIGH && band_code != 6'd63 && !rewind;
    assign hop_down = hop_enable && hop_wait == 9'd0 && acc[15:6] < HOP_LOW && band_code != 6'd0 && !rewind;

    // One adder serves the hops of TRACK and the measurement hop of PHASE. Its carry tells whether the
    // shifted code stays inside 0..1023.
    assign measure_up   = band_code == 6'd0 || (band_code != 6'd63 && acc[15]);
    assign shift_down   = (state == TRACK) ? acc[15:6] < HOP_LOW : !measure_up;
    assign shift_sum    = {1'b0, acc} + {1'b0, shift_down ? learnt : ~learnt} + 17'(!shift_down);
    assign shift_room   = shift_sum[16] != shift_down;
    assign hopped_acc   = shift_room ? shift_sum[15:0] : {16{shift_down}};
    assign hopped_mark  = add_sat(mark, learnt, shift_down);
    assign tracked_fine = (hop_up || hop_down) ? hopped_acc[15:6] : track_fine;
    assign track_rail   = (hop_up || hop_down) ? (tracked_fine == 10'd0 || tracked_fine == 10'h3FF) :
                          rewind               ? (rewound_acc[15:6] == 10'd0 || rewound_acc[15:6] == 10'h3FF) :
                          bb_up                ? step_rail[1] : step_rail[0];

    // Step estimate in the sign of the hop, from a TRACK window's change less the slope, or in PHASE
    // from the mean fine codes of the two windows. At an exit of PHASE fine_mean sums the 64 codes of
    // its quiet window, which is their mean in accumulator units.
    assign fine_mean     = fine_sum + {6'd0, fine_code};
    assign step_change   = (state == TRACK) ? 19'(hop_origin) - 19'(acc) + 19'(slope)
                                            : 19'(hop_origin) - 19'(fine_mean);
    assign step_estimate = hop_rising ? step_change : -step_change;

    wire        clear_lol = write_status && reg_wdata[1];
    wire [9:0]  acc_fine  = acc[15:6];

    assign qfd_live     = cycles >= 11'(TRACK_QFD_BLANK);
    assign fine_at_rail = acc_fine == 10'd0 || acc_fine == 10'h3FF;
    assign band_at_end  = band_code == 6'd0 || band_code == 6'd63;
    assign phase_rail   = fine_at_rail && band_at_end && rail == 7'(RAIL_CYCLES - 1);

    always_comb begin
        qfd_event = qfd_up || qfd_dn;
        reversal  = have_direction && (qfd_up != last_up);

        // Hold window. Near the target an up lasts one cycle, so ups in two cycles running come
        // from the QFD's hold (or from single steps more than 12.5% slow, where no down is due).
        hold_seen       = qfd_up && qfd_up_last;
        hold_blank_next = hold_seen ? 4'(HOLD_BLANK_CYCLES)
                                    : (hold_blank == 4'd0) ? 4'd0 : hold_blank - 4'd1;
        in_hold         = hold_seen || hold_blank != 4'd0;
        range_end       = 1'b0;

        state_next          = state;
        cycles_next         = (cycles == 11'h7FF) ? cycles : cycles + 11'd1;
        quiet_next          = quiet;
        blank_next          = blank;
        last_up_next        = last_up;
        have_direction_next = have_direction;
        reversals_next      = reversals;
        up_pending_next     = 1'b0;
        wrapped_next        = wrapped;
        stride_shift_next   = stride_shift;
        returns_next        = returns;
        locked_cycles_next  = 10'd0;
        run_next            = run_now;
        good_next           = good;
        net_next            = net;
        lock_next           = lock_q;
        lol_next            = lol_q && !clear_lol;
        band_next           = band_code;
        acc_next            = acc;
        net_now             = net;
        long_run            = 1'b0;
        fault               = 1'b0;

        learnt_next         = learnt;
        hop_wait_next       = (hop_wait == 9'd0) ? hop_wait : hop_wait - 9'd1;
        hop_rising_next     = hop_rising;
        hop_origin_next     = hop_origin;
        measuring_next      = measuring;
        window_open_next    = window_open;
        window_dirty_next   = window_dirty;
        frame_cycles_next   = frame_cycles;
        frame_dirty_next    = frame_dirty;
        frame_start_next    = frame_start;
        slope_next          = slope;
        hop_count_next      = hop_count;
        mark_next           = mark;

        rail_next = (fine_at_rail && band_at_end) ? ((rail == 7'h7F) ? rail : rail + 7'd1) : 7'd0;

        case (state)
            RESET: begin
                band_next    = band_preset;
                acc_next     = {fine_preset, FINE_CENTRE};
                rail_next    = 7'd0;
                returns_next = 2'd0;
                learnt_next  = {band_step, 6'd0};
                if (enable && preset) state_next = TRACK;
                else if (enable)      state_next = BAND;
            end

            BAND: begin
                rail_next = 7'd0;

                // A single up sets the direction one cycle late, once the next cycle has shown
                // that it was not the start of a hold. Ups inside the hold window step the band
                // but leave the direction and the reversal count alone.
                if (up_pending && !hold_seen) begin
                    if (have_direction && !last_up) reversals_next = reversals + 2'd1;
                    last_up_next        = 1'b1;
                    have_direction_next = 1'b1;
                end

                // Past either end of the bands only the fine bank can help, so a down at band 0, or
                // an up at band 63 after the wrap, hands over to FREQ and its rail rule decides.
                if (blank != 2'd0) begin
                    blank_next = blank - 2'd1;
                    quiet_next = quiet + 7'd1;
                end else if (qfd_up) begin
                    blank_next      = 2'(BLANK_CYCLES);
                    quiet_next      = 7'd0;
                    up_pending_next = !in_hold;
                    if (band_code != 6'd63) begin
                        band_next = band_code + 6'd1;
                    end else if (!wrapped) begin
                        // Band 0 can lie so far below the target that single downs come between
                        // the double steps, so the window stays open until their holds take over.
                        band_next       = 6'd0;
                        wrapped_next    = 1'b1;
                        hold_blank_next = 4'(ENTRY_BLANK_CYCLES);
                    end else begin
                        range_end = 1'b1;
                    end
                end else if (qfd_dn && !in_hold) begin
                    blank_next          = 2'(BLANK_CYCLES);
                    quiet_next          = 7'd0;
                    last_up_next        = 1'b0;
                    have_direction_next = 1'b1;
                    if (have_direction && last_up) reversals_next = reversals_next + 2'd1;
                    if (band_code != 6'd0) band_next = band_code - 6'd1;
                    else                   range_end = 1'b1;
                end else begin
                    quiet_next = quiet + 7'd1;
                end

                if (cycles == 11'(BAND_CAP - 1))
                    state_next = FAIL;
                else if (reversals_next == 2'd2 || quiet_next == 7'(QUIET_CYCLES) || range_end)
                    state_next = FREQ;
            end

            FREQ: begin
                if (blank != 2'd0) begin
                    blank_next = blank - 2'd1;
                    quiet_next = quiet + 7'd1;
                end else if (qfd_event) begin
                    blank_next          = 2'(BLANK_CYCLES);
                    quiet_next          = 7'd0;
                    last_up_next        = qfd_up;
                    have_direction_next = 1'b1;
                    if (reversal) stride_shift_next = stride_shift + 2'd1;
                    acc_next = ({16{qfd_up}} & stride_sum[1]) | ({16{!qfd_up}} & stride_sum[0]);
                end else begin
                    quiet_next = quiet + 7'd1;
                end

                // A reversal at the last stride means the code dithers across the target.
                if (rail_next == 7'(RAIL_CYCLES) || cycles == 11'(FREQ_CAP - 1))
                    state_next = FAIL;
                else if ((blank == 2'd0 && qfd_event && reversal && stride_shift == 2'd2) ||
                         quiet_next == 7'(QUIET_CYCLES))
                    state_next = PHASE;

                if (state_next == PHASE) acc_next = acc;
            end

            PHASE: begin
                acc_next   = integral_acc;
                quiet_next = (run_now >= 6'(PHASE_RUN)) ? 7'd0 : quiet + 7'd1;

                // The first exit hops once and runs PHASE again on the new band, and the second exit
                // takes the accumulator's change as the band step. Near the ends of the range a band
                // step can be twice the learnt one, so a second PHASE that reaches a rail or its cap
                // undoes the hop and enters TRACK with the old step.
                if (measuring && (track_fine == 10'd0 || track_fine == 10'h3FF ||
                                  cycles == 11'(PHASE_CAP - 1))) begin
                    band_next  = hop_rising ? band_code - 6'd1 : band_code + 6'd1;
                    acc_next   = hop_origin;
                    state_next = TRACK;
                end else if (rail_next == 7'(RAIL_CYCLES) || cycles == 11'(PHASE_CAP - 1)) begin
                    state_next = FAIL;
                end else if (quiet_next == 7'(PHASE_WINDOW) && measuring) begin
                    if (step_estimate > 19'sd0) learnt_next = 16'(step_estimate);
                    state_next = TRACK;
                end else if (quiet_next == 7'(PHASE_WINDOW) && hop_enable && shift_room) begin
                    band_next       = measure_up ? band_code + 6'd1 : band_code - 6'd1;
                    acc_next        = hopped_acc;
                    hop_origin_next = fine_mean;
                    hop_rising_next = measure_up;
                    hop_wait_next   = 9'(HOP_SPACING);
                    measuring_next  = 1'b1;
                    cycles_next     = 11'd0;
                    quiet_next      = 7'd0;
                    run_next        = 6'd0;
                end else if (quiet_next == 7'(PHASE_WINDOW)) begin
                    state_next = TRACK;
                end
            end

            TRACK: begin
                acc_next = track_acc;
                if (decision_reversal) mark_next = rewind ? rewound_acc : acc;

                if (hop_up || hop_down) begin
                    band_next         = hop_up ? band_code + 6'd1 : band_code - 6'd1;
                    acc_next          = hopped_acc;
                    mark_next         = decision_reversal ? hopped_acc : hopped_mark;
                    hop_origin_next   = acc;
                    hop_rising_next   = hop_up;
                    hop_wait_next     = 9'(HOP_SPACING);
                    hop_count_next    = hop_count + 6'd1;
                    window_open_next  = 1'b1;
                    window_dirty_next = gear_active;
                end else begin
                    window_dirty_next = window_dirty || gear_active;
                end

                // Learning window, closed 256 updates after the hop on the registered accumulator. The
                // slope term takes out the drift of the accumulator that a frequency ramp gives.
                if (window_open && hop_wait == 9'd0) begin
                    window_open_next = hop_up || hop_down;
                    if (!window_dirty && step_estimate > 19'sd0 && step_estimate < 19'sh10000)
                        learnt_next = 16'(step_estimate);
                end

                // Slope frames of 256 updates on the registered accumulator, kept only when they held
                // no hop and no geared run. This cycle's update falls in the next frame.
                frame_cycles_next = frame_cycles + 8'd1;
                frame_dirty_next  = frame_dirty || gear_active || hop_up || hop_down;
                if (frame_cycles == 8'(FRAME_CYCLES - 1)) begin
                    if (!frame_dirty) slope_next = 17'($signed({1'b0, acc}) - $signed({1'b0, frame_start}));
                    frame_start_next = acc;
                    frame_dirty_next = gear_active || hop_up || hop_down;
                end

                // QFD net count, saturating at -4 and +3. The first cycles after entry are
                // blanked because the QFD's six-cycle hold can still carry an up from the
                // samples taken before TRACK (after a preset release, from power-up state).
                if (qfd_live && qfd_up && !qfd_dn && net != 3'sd3)  net_now = net + 3'd1;
                if (qfd_live && qfd_dn && !qfd_up && net != 3'b100) net_now = net - 3'd1;
                net_next = net_now;

                // Before lock a long run or a geared run means the integral is still pulling in, so
                // it only restarts the count. A slip or a rail sends the search back at any time.
                long_run = run_now >= 6'(LOL_RUN) && !gear_active;
                fault    = (lock_q && long_run) ||
                           ($signed(net_now) > 3'sd1) || ($signed(net_now) < -3'sd1) ||
                           track_rail;

                // Relock budget, restored by a long enough lock
                if (lock_q) locked_cycles_next = locked_cycles + 10'd1;
                if (lock_q && locked_cycles == 10'(RETURN_CLEAR - 1)) returns_next = 2'd0;

                if (fault) begin
                    good_next = 7'd0;
                    net_next  = 3'd0;
                    lock_next = 1'b0;
                    if (lock_q) lol_next = 1'b1;
                    if (relock_enable && returns_next == 2'(RETURN_LIMIT - 1)) begin
                        state_next = FAIL;
                    end else if (relock_enable) begin
                        state_next   = BAND;
                        returns_next = returns_next + 2'd1;
                    end
                end else if (long_run || gear_active) begin
                    good_next = 7'd0;
                end else begin
                    good_next = (good == 7'h7F) ? good : good + 7'd1;
                    if (!lock_q && good_next == 7'(LOCK_CYCLES)) begin
                        lock_next = 1'b1;
                        net_next  = 3'd0;
                    end
                end

                if (rail_next == 7'(RAIL_CYCLES)) state_next = FAIL;
            end

            FAIL: begin
                run_next  = 6'd0;
                rail_next = 7'd0;
            end

            default: state_next = FAIL;
        endcase

        if (!enable) state_next = RESET;

        // State entry
        if (state_next != state) begin
            cycles_next         = 11'd0;
            quiet_next          = 7'd0;
            blank_next          = 2'd0;
            have_direction_next = 1'b0;
            reversals_next      = 2'd0;
            up_pending_next     = 1'b0;
            wrapped_next        = 1'b0;
            stride_shift_next   = 2'd0;
            locked_cycles_next  = 10'd0;
            run_next            = 6'd0;
            good_next           = 7'd0;
            net_next            = 3'd0;
            rail_next           = 7'd0;
            lock_next           = 1'b0;
            // The band search runs at mid-scale, so the fine span around the band it stops on reaches
            // both sides of the target. FINE_PRESET serves only the preset start into TRACK.
            if (state_next == BAND) acc_next = {FINE_MID, FINE_CENTRE};
            // The guard can take 15 cycles to fire, and the first QFD events are from old samples
            if (state_next == BAND) hold_blank_next = 4'(ENTRY_BLANK_CYCLES);
            if (state_next == TRACK && state == RESET) good_next = 7'(PRESET_GOOD);
            if (state_next == BAND || state_next == RESET) hop_wait_next = 9'd0;
            measuring_next    = 1'b0;
            window_open_next  = 1'b0;
            window_dirty_next = 1'b0;
            frame_cycles_next = 8'd0;
            frame_dirty_next  = 1'b0;
            frame_start_next  = acc_next;
            slope_next        = 17'sd0;
            mark_next         = acc_next;
        end

        if (write_hop) learnt_next = {written_step, 6'd0};

        // Fine codes out, summed over the quiet window. The boost holds a frequency error of several LSB
        // in its duty cycle while the integral stands still, so the measurement takes the mean code and
        // not the accumulator.
        fine_sum_next = (quiet_next == 7'd0) ? 16'd0 : fine_sum + {6'd0, fine_code};
    end

    // Fine code out. The boosted PHASE codes come ready for either decision.
    assign next_fine = acc_next[15:6];

    always_comb begin
        if (state_next == FAIL)
            fine_next = fine_code;
        else if (state_next == PHASE)
            fine_next = ({10{bb_up}} & phase_fine[1]) | ({10{!bb_up}} & phase_fine[0]);
        else
            fine_next = next_fine;
    end

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            state          <= RESET;
            cycles         <= 11'd0;
            quiet          <= 7'd0;
            blank          <= 2'd0;
            last_up        <= 1'b0;
            have_direction <= 1'b0;
            reversals      <= 2'd0;
            up_pending     <= 1'b0;
            qfd_up_last    <= 1'b0;
            hold_blank     <= 4'd0;
            wrapped        <= 1'b0;
            stride_shift   <= 2'd0;
            returns        <= 2'd0;
            locked_cycles  <= 10'd0;
            run            <= 6'd0;
            last_decision  <= 1'b0;
            good           <= 7'd0;
            net            <= 3'd0;
            rail           <= 7'd0;
            lock_q         <= 1'b0;
            lol_q          <= 1'b0;
            search_fail    <= 1'b0;
            hop_wait       <= 9'd0;
            hop_rising     <= 1'b0;
            hop_origin     <= 16'd0;
            measuring      <= 1'b0;
            fine_sum       <= 16'd0;
            window_open    <= 1'b0;
            window_dirty   <= 1'b0;
            frame_cycles   <= 8'd0;
            frame_dirty    <= 1'b0;
            frame_start    <= 16'd0;
            slope          <= 17'sd0;
            hop_count      <= 6'd0;
            geared         <= 1'b0;
            gear_shift     <= 4'd0;
            gear_count     <= '0;
            mark           <= 16'd0;
        end else begin
            state          <= state_next;
            cycles         <= cycles_next;
            quiet          <= quiet_next;
            blank          <= blank_next;
            last_up        <= last_up_next;
            have_direction <= have_direction_next;
            reversals      <= reversals_next;
            up_pending     <= up_pending_next;
            qfd_up_last    <= qfd_up;
            hold_blank     <= hold_blank_next;
            wrapped        <= wrapped_next;
            stride_shift   <= stride_shift_next;
            returns        <= returns_next;
            locked_cycles  <= locked_cycles_next;
            run            <= run_next;
            last_decision  <= bb_up;
            good           <= good_next;
            net            <= net_next;
            rail           <= rail_next;
            lock_q         <= lock_next;
            lol_q          <= lol_next;
            search_fail    <= state_next == FAIL;
            hop_wait       <= hop_wait_next;
            hop_rising     <= hop_rising_next;
            hop_origin     <= hop_origin_next;
            measuring      <= measuring_next;
            fine_sum       <= fine_sum_next;
            window_open    <= window_open_next;
            window_dirty   <= window_dirty_next;
            frame_cycles   <= frame_cycles_next;
            frame_dirty    <= frame_dirty_next;
            frame_start    <= frame_start_next;
            slope          <= slope_next;
            hop_count      <= hop_count_next;
            geared         <= geared_next && state_next == TRACK;
            gear_shift     <= gear_shift_next;
            gear_count     <= gear_count_next;
            mark           <= mark_next;
        end

    always_ff @(posedge clk)
        if (!run_n) begin
            band_code <= cal_band;
            acc       <= {cal_fine, FINE_CENTRE};
            fine_code <= cal_fine;
            learnt    <= {cal_band_step, 6'd0};
        end else begin
            band_code <= band_next;
            acc       <= acc_next;
            fine_code <= fine_next;
            learnt    <= learnt_next;
        end

    // Register read, one cycle after the address
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) reg_rdata <= 16'd0;
        else case (reg_addr)
            ADDR_CTRL:        reg_rdata <= {11'd0, preset, relock_enable, m_code, enable};
            ADDR_BAND_PRESET: reg_rdata <= {10'd0, band_preset};
            ADDR_FINE_PRESET: reg_rdata <= {6'd0, fine_preset};
            ADDR_GAINS:       reg_rdata <= {7'd0, boost, k_track};
            ADDR_STATUS:      reg_rdata <= {10'd0, state, search_fail, lol_q, lock_q};
            ADDR_CODES:       reg_rdata <= {band_code, fine_code};
            ADDR_HOP:         reg_rdata <= {4'd0, gear_enable, hop_enable, band_step};
            ADDR_HOP_STATUS:  reg_rdata <= {hop_count, learnt[15:6]};
            default:          reg_rdata <= 16'd0;
        endcase

    // The straps drive the codes while reset is held, so the DCO starts on them from time zero.
    assign band = holding ? cal_band : band_code;
    assign fine = holding ? cal_fine : fine_code;
    assign m    = holding ? 2'd1     : m_code;
    assign lock = lock_q;
    assign lol  = lol_q;

endmodule
