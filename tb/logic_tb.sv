// Logic testbench closed around a behavioural loop, one reference cycle per step

`timescale 1ns / 1ps

module logic_tb;

    // Behavioural loop
    localparam real F_REF       = 250.0e6;
    localparam real F_BAND0     = 2.7e9;
    localparam real BAND_RATIO  = 1.016477;    // 2.8 to 1 over 63 band steps
    localparam real BETA        = 5.0e-4;
    localparam int  QFD_HOLD    = 6;
    localparam int  GUARD_SPAN  = 8;
    localparam int  GUARD_EDGES = 12;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [5:0]  cal_band = '0;
    logic [9:0]  cal_fine = 10'd512;
    logic        cal_preset = 1'b0;
    logic        bb_up = 1'b0, qfd_up = 1'b0, qfd_dn = 1'b0;
    logic [2:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    wire  [15:0] reg_rdata;
    wire  [5:0]  band;
    wire  [9:0]  fine;
    wire  [1:0]  m;
    wire         lock, lol, search_fail;

    weavelock_logic dut (.*);

    always #2 clk = !clk;

    // Loop state: phi counts I cycles at the reference edges, so the phase error is its distance
    // to the nearest integer and a late feedback edge leaves phi just below an integer.
    real scale, alpha;
    real phi, guard_mark;
    int  quadrant_last, hold, cycle, guard_count;
    bit  force_up;

    function automatic int quadrant(input real phase);
        return int'($floor(4.0 * (phase - $floor(phase))));
    endfunction

    function automatic real error_ps(input real phase);
        return (phase - $floor(phase) > 0.5 ? $floor(phase) + 1.0 - phase : $floor(phase) - phase)
               * 4000.0;
    endfunction

    function automatic real dco_hz(input int band_code, input int fine_code, input bit prop);
        return scale * F_BAND0 * (BAND_RATIO ** band_code) * (1.0 + alpha * (fine_code - 512.0))
               * (1.0 + BETA * (prop ? 0.5 : -0.5));
    endfunction

    task automatic loop_step;
        int step;
        phi += dco_hz(band, fine, bb_up) / ((m + 4) * 4.0 * F_REF);
        bb_up = error_ps(phi) > 0.0;

        step = (quadrant(phi) - quadrant_last + 4) % 4;
        quadrant_last = quadrant(phi);

        // Harmonic guard
        guard_count++;
        if (guard_count == GUARD_SPAN) begin
            if ($floor(phi) - $floor(guard_mark) >= GUARD_EDGES) hold = QFD_HOLD;
            guard_mark  = phi;
            guard_count = 0;
        end

        qfd_up = 1'b0;
        qfd_dn = 1'b0;
        if (step == 2) hold = QFD_HOLD;
        if (hold > 0 || force_up) begin
            qfd_up = 1'b1;
            if (hold > 0) hold--;
        end else if (step == 3) begin
            qfd_up = 1'b1;
        end else if (step == 1) begin
            qfd_dn = 1'b1;
        end
        cycle++;
    endtask

    // Case bookkeeping
    int failed_checks = 0;
    int cases_run = 0;
    int lock_cycle, lol_cycle, fail_cycle, longest_run, run, jumps;
    int returns_seen, losses, slip_after, locked_for;
    bit last_decision;
    int state_last, integral_last;

    task automatic check(input string name, input bit ok);
        if (!ok) begin
            failed_checks++;
            $display("miss: %s", name);
        end
    endtask

    task automatic start_case(input real dco_scale, input real fine_lsb, input int band_strap,
                              input int fine_strap, input bit preset_strap, input real phase);
        scale         = dco_scale;
        alpha         = fine_lsb;
        phi           = phase;
        guard_mark    = phase;
        guard_count   = 0;
        quadrant_last = quadrant(phase);
        hold          = 0;
        force_up      = 1'b0;
        cycle         = 0;
        lock_cycle    = -1;
        lol_cycle     = -1;
        fail_cycle    = -1;
        longest_run   = 0;
        run           = 0;
        jumps         = 0;
        returns_seen  = 0;
        losses        = 0;
        slip_after    = 0;
        locked_for    = 0;
        state_last    = 0;
        cal_band      = 6'(band_strap);
        cal_fine      = 10'(fine_strap);
        cal_preset    = preset_strap;
        bb_up         = error_ps(phase) > 0.0;
        qfd_up        = 1'b0;
        qfd_dn        = 1'b0;
        rst_n         = 1'b0;
        repeat (4) @(posedge clk);

        // Release just after a falling edge, so the loop takes its first step on the next one
        @(negedge clk);
        #0.1 rst_n = 1'b1;
        cases_run++;
    endtask

    // The loop runs on every cycle out of reset, register accesses included
    always @(posedge clk) if (rst_n) begin
        #0.5;
        if (lock && lock_cycle < 0)        lock_cycle = cycle;
        if (lol && lol_cycle < 0)          lol_cycle  = cycle;
        if (search_fail && fail_cycle < 0) fail_cycle = cycle;

        // The integral code must not move when the gear changes
        if (state_last == 3 && dut.state == 4 &&
            (dut.acc[15:6] > integral_last + 1 || dut.acc[15:6] + 1 < integral_last ||
             fine != dut.acc[15:6]))
            jumps++;
        if (state_last == 4 && dut.state == 1) returns_seen++;
        state_last    = dut.state;
        integral_last = dut.acc[15:6];
    end

    // Forced QFD slip a set number of cycles into each lock
    always @(negedge clk) if (rst_n && slip_after > 0) begin
        locked_for = lock ? locked_for + 1 : 0;
        if (locked_for == slip_after) losses++;
        force_up = locked_for >= slip_after && locked_for < slip_after + 3;
    end

    always @(negedge clk) if (rst_n) begin
        loop_step();
        run = (bb_up == last_decision) ? run + 1 : 1;
        last_decision = bb_up;
        if (dut.state == 4 && run > longest_run) longest_run = run;
    end

    task automatic run_cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic read_register(input logic [2:0] address, output logic [15:0] value);
        @(negedge clk);
        reg_addr = address;
        @(posedge clk);
        #0.5 value = reg_rdata;
    endtask

    task automatic write_register(input logic [2:0] address, input logic [15:0] value);
        @(negedge clk);
        reg_addr  = address;
        reg_wdata = value;
        reg_we    = 1'b1;
        @(negedge clk);
        reg_we    = 1'b0;
    endtask

    function automatic int nearest_fine(input int band_code);
        real ratio;
        ratio = 5.0e9 / (scale * F_BAND0 * (BAND_RATIO ** band_code));
        return int'((ratio - 1.0) / alpha + 512.0);
    endfunction

    logic [15:0] value;
    int          worst;

    initial begin
        // Cold start from band 0 at 5.0 GHz, eight start phases, fine LSB a quarter and a half of beta
        for (int half = 0; half < 2; half++) begin
            worst = 0;
            for (int start = 0; start < 8; start++) begin
                start_case(1.0, BETA / (half ? 2.0 : 4.0), 0, 512, 1'b0, start / 8.0);
                run_cycles(1300);
                check($sformatf("cold_start half=%0d phase=%0d locks within 5 us", half, start),
                      lock_cycle >= 0 && lock_cycle <= 1250);
                check($sformatf("cold_start half=%0d phase=%0d no search_fail", half, start),
                      fail_cycle < 0);
                check($sformatf("cold_start half=%0d phase=%0d no code jump into TRACK", half, start),
                      jumps == 0);
                if (lock_cycle < 0 || lock_cycle > worst) worst = (lock_cycle < 0) ? 99999 : lock_cycle;
            end
            if (half) $display("cold_start_half.worst_lock_cycle = %0d", worst);
            else      $display("cold_start_quarter.worst_lock_cycle = %0d", worst);
        end

        // Start 110% fast on band 63: the search wraps and comes back from below
        worst = 0;
        for (int start = 0; start < 4; start++) begin
            start_case(1.389, BETA / 2.0, 63, 512, 1'b0, start / 4.0 + 0.1);
            run_cycles(1300);
            check($sformatf("start_fast phase=%0d locks within 5 us", start),
                  lock_cycle >= 0 && lock_cycle <= 1250);
            check($sformatf("start_fast phase=%0d no search_fail", start), fail_cycle < 0);
            check($sformatf("start_fast phase=%0d locks at 5.0 GHz", start),
                  dco_hz(band, fine, 1'b0) > 4.95e9 && dco_hz(band, fine, 1'b0) < 5.05e9);
            if (lock_cycle < 0 || lock_cycle > worst) worst = (lock_cycle < 0) ? 99999 : lock_cycle;
        end
        $display("start_fast.worst_lock_cycle = %0d", worst);

        // Starts 115% and 127% fast on band 63, where the aliased rotation gives downs between the
        // guard's holds and the search must not hand over to FREQ at twice the target
        worst = 0;
        for (int ratio = 0; ratio < 2; ratio++)
            for (int start = 0; start < 8; start++) begin
                start_case(ratio ? 1.5013 : 1.4219, BETA / 2.0, 63, 512, 1'b0, start / 8.0);
                run_cycles(1300);
                check($sformatf("alias_zone ratio=%0d phase=%0d locks within 5 us", ratio, start),
                      lock_cycle >= 0 && lock_cycle <= 1250);
                check($sformatf("alias_zone ratio=%0d phase=%0d no search_fail", ratio, start),
                      fail_cycle < 0);
                check($sformatf("alias_zone ratio=%0d phase=%0d locks at 5.0 GHz", ratio, start),
                      dco_hz(band, fine, 1'b0) > 4.95e9 && dco_hz(band, fine, 1'b0) < 5.05e9);
                if (lock_cycle < 0 || lock_cycle > worst) worst = (lock_cycle < 0) ? 99999 : lock_cycle;
            end
        $display("alias_zone.worst_lock_cycle = %0d", worst);

        // Targets 3% either side of the centres of band 0 and band 63, inside their fine spans,
        // from start bands 0 and 63
        worst = 0;
        for (int target = 0; target < 4; target++)
            for (int start = 0; start < 4; start++) begin
                start_case(target == 0 ? 1.9074 : target == 1 ? 1.7963 : target == 2 ? 0.6812 : 0.6415,
                           BETA / 2.0, (start < 2) ? 0 : 63, 512, 1'b0, start / 4.0 + 0.1);
                run_cycles(2500);
                check($sformatf("range_end target=%0d start=%0d locks", target, start), lock_cycle >= 0);
                check($sformatf("range_end target=%0d start=%0d no search_fail", target, start),
                      fail_cycle < 0);
                check($sformatf("range_end target=%0d start=%0d locks at 5.0 GHz", target, start),
                      dco_hz(band, fine, 1'b0) > 4.95e9 && dco_hz(band, fine, 1'b0) < 5.05e9);
                if (lock_cycle < 0 || lock_cycle > worst) worst = (lock_cycle < 0) ? 99999 : lock_cycle;
            end
        $display("range_end.worst_lock_cycle = %0d", worst);

        // A slip 100 cycles into every lock: the fourth loss ends the search
        scale = 1.0;
        alpha = BETA / 2.0;
        start_case(1.0, BETA / 2.0, 37, nearest_fine(37), 1'b1, -0.005);
        slip_after = 100;
        run_cycles(6000);
        slip_after = 0;
        force_up   = 1'b0;
        $display("relock_bound.losses = %0d", losses);
        $display("relock_bound.fail_cycle = %0d", fail_cycle);
        check("relock_bound three returns to BAND", returns_seen == 3);
        check("relock_bound fourth loss raises search_fail", losses == 4 && fail_cycle >= 0);

        // A slip 1100 cycles into every lock: each lock clears the count, so the search goes on
        start_case(1.0, BETA / 2.0, 37, nearest_fine(37), 1'b1, -0.005);
        slip_after = 1100;
        run_cycles(12000);
        slip_after = 0;
        force_up   = 1'b0;
        $display("relock_cleared.losses = %0d", losses);
        check("relock_cleared five losses, five returns", losses >= 5 && returns_seen == losses);
        check("relock_cleared no search_fail", fail_cycle < 0);

        // Preset into TRACK with a 20 ps phase step
        scale = 1.0;
        alpha = BETA / 2.0;
        start_case(1.0, BETA / 2.0, 37, nearest_fine(37), 1'b1, -0.005);
        run_cycles(300);
        $display("step_20ps.lock_cycle = %0d", lock_cycle);
        $display("step_20ps.longest_run = %0d", longest_run);
        $display("step_20ps.error_ps = %0.2f", error_ps(phi));
        check("step_20ps lock 16 cycles after release", lock_cycle >= 0 && lock_cycle <= 16);
        check("step_20ps never sets lol", lol_cycle < 0);
        check("step_20ps settles within 10 ps", error_ps(phi) < 10.0 && error_ps(phi) > -10.0);

        // Preset release while the QFD still holds an up from its power-up samples
        start_case(1.0, BETA / 2.0, 37, nearest_fine(37), 1'b1, -0.005);
        hold = QFD_HOLD;
        run_cycles(300);
        $display("startup_hold.lock_cycle = %0d", lock_cycle);
        check("startup_hold keeps the preset band", band == 6'd37);
        check("startup_hold lock 16 cycles after release", lock_cycle >= 0 && lock_cycle <= 16);
        check("startup_hold never sets lol", lol_cycle < 0);

        // Register map, with lol from a forced QFD slip and its write-one clear
        read_register(3'd0, value);
        check("CTRL reset value", value == 16'h001B);
        read_register(3'd3, value);
        check("GAINS reset value", value == 16'h0105);
        read_register(3'd1, value);
        check("BAND_PRESET from straps", value == 16'd37);
        read_register(3'd4, value);
        check("STATUS in lock", value == 16'h0021);
        force_up = 1'b1;
        run_cycles(3);
        force_up = 1'b0;
        run_cycles(1);
        check("QFD slip sets lol", lol);
        check("QFD slip clears lock", !lock);
        write_register(3'd4, 16'h0002);
        check("lol clears on write one", !lol);

        // Reference above the range: the second arrival at band 63 hands over to FREQ, whose rail
        // rule ends it
        start_case(0.5, BETA / 2.0, 0, 512, 1'b0, 0.1);
        run_cycles(3000);
        $display("above_range.fail_cycle = %0d", fail_cycle);
        check("above_range raises search_fail", fail_cycle >= 0);
        check("above_range never locks", lock_cycle < 0);

        // Reference below the range and within 25% of band 0: a down at band 0 hands over to FREQ, whose
        // rail rule ends it
        start_case(2.2, BETA / 2.0, 0, 512, 1'b0, 0.1);
        run_cycles(3000);
        $display("below_range.fail_cycle = %0d", fail_cycle);
        check("below_range raises search_fail", fail_cycle >= 0);
        check("below_range never locks", lock_cycle < 0);

        $display("sv_loop_failed_checks = %0d", failed_checks);
        $display("sv_loop_cases_run = %0d", cases_run);
        $finish;
    end

endmodule
