`timescale 1ns/1ps

module tb_tutis;

    localparam real PERIOD    = 100.0;
    localparam real TAU       = 50.0;
    localparam real CF        = 9.9;
    localparam real VEXC      = 0.9;
    localparam real Q_COARSE  = 28.125;
    localparam real Q_FINE    = Q_COARSE / 16.0;
    localparam real CX_COARSE = Q_COARSE / VEXC;
    localparam int  SWEEP_STEPS = 41;
    localparam int  CYCLE_LIMIT = 400000;
    localparam real GUARD_TIME  = 300.0;
    localparam real GUARD_CLEAR = 5.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b0;
    logic        cmp = 1'b0;
    logic        diff = 1'b0;
    logic        clk_lost = 1'b0;
    logic        pd_n, rst, exc_hi, exc_b_hi, cp, cn, fp, fn, valid, ovr, err;
    logic [15:0] code;

    tutis_logic dut (.*);

    logic clock_running = 1'b1;

    always #(PERIOD / 2.0) if (clock_running) clk = ~clk;

    // clock guard, tripped once the clock has held its level for GUARD_TIME
    logic tripped = 1'b0;

    always begin : guard_timer
        #(GUARD_TIME);
        clk_lost = 1'b1;
        tripped = 1'b1;
        @(clk);
    end

    always @(clk) begin
        disable guard_timer;
        tripped = 1'b0;
    end

    // the guard clears a few ns after a rising edge that leaves rst high
    always @(posedge clk) begin
        #(GUARD_CLEAR);
        if (rst)
            clk_lost = 1'b0;
    end

    // behavioural front end, charge in fC, capacitance in fF
    real     cx = 0.0;
    real     cb = 0.0;
    real     feedthrough = 0.0;
    real     offset_mv = 0.0;
    real     charge = 0.0;
    real     lagged = 0.0;
    real     current = 0.0;
    realtime last_time = 0.0;
    logic    exc_last = 1'b0;
    logic    exc_b_last = 1'b0;
    logic    coarse_last = 1'b0;
    real     residue [2];
    int      span [2];
    int      residue_count = 0;
    realtime coarse_start = 0.0;

    // the output follows the charge through a first-order lag of TAU, solved exactly for a ramp
    function automatic void advance();
        real elapsed, decay, moved;
        elapsed = $realtime - last_time;
        last_time = $realtime;
        if (rst) begin
            charge = 0.0;
            lagged = 0.0;
        end else if (elapsed > 0.0) begin
            decay  = $exp(-elapsed / TAU);
            moved  = charge + current * elapsed;
            lagged = moved - TAU * current + (lagged - charge + TAU * current) * decay;
            charge = moved;
        end
    endfunction

    // a tripped guard steers every path to the dump node until the clock returns
    always @(cp or cn or fp or fn or rst or exc_hi or exc_b_hi or tripped) begin
        advance();
        current = ((cp ? Q_COARSE : 0.0) - (cn ? Q_COARSE : 0.0)
                   + (fp ? Q_FINE : 0.0) - (fn ? Q_FINE : 0.0)) / PERIOD;
        if (tripped)
            current = 0.0;
        if (exc_hi !== exc_last) begin
            if (!rst)
                charge += (exc_hi ? 1.0 : -1.0) * (cx * VEXC + feedthrough);
            exc_last = exc_hi;
        end
        if (exc_b_hi !== exc_b_last) begin
            if (!rst)
                charge += (exc_b_hi ? 1.0 : -1.0) * cb * VEXC;
            exc_b_last = exc_b_hi;
        end
        if (!coarse_last && (cp || cn))
            coarse_start = $realtime;
        if (coarse_last && !(cp || cn) && !rst) begin
            if (residue_count < 2) begin
                residue[residue_count] = (charge < 0.0 ? -charge : charge) / Q_FINE;
                span[residue_count] = $rtoi(($realtime - coarse_start) / PERIOD + 0.5);
            end
            residue_count++;
        end
        coarse_last = cp || cn;
    end

    // comparator latches on the falling edge, high when the output is above vcm
    always @(negedge clk) begin
        advance();
        cmp <= #1 (-lagged / CF > offset_mv);
    end

    // edge count and conversion spacing
    int edges = 0;
    int last_valid = -1;
    int failures = 0;

    always @(posedge clk) begin
        edges++;
        if (edges > CYCLE_LIMIT) begin
            $display("FAIL: cycle limit of %0d reached", CYCLE_LIMIT);
            failures++;
            $display("failures = %0d", failures);
            $finish;
        end
    end

    always @(posedge clk) begin
        #1;
        if (!en)
            last_valid = -1;
        else if (valid) begin
            if (last_valid >= 0 && edges - last_valid != 500) begin
                $display("FAIL: conversions %0d cycles apart, expected 500", edges - last_valid);
                failures++;
            end
            last_valid = edges;
        end
    end

    function automatic real code_value();
        return real'($signed(code)) / 2.0;
    endfunction

    // exc_b moves against exc or under reset, and never while exc is high
    int   exc_b_misses = 0;
    logic exc_hi_seen = 1'b0;
    logic exc_b_hi_seen = 1'b0;

    always @(posedge clk) begin
        #1;
        if ((exc_b_hi !== exc_b_hi_seen
             && (exc_hi !== exc_hi_seen ? exc_b_hi !== ~exc_hi : rst !== 1'b1))
            || (exc_b_hi === 1'b1 && exc_hi !== 1'b0)) begin
            if (exc_b_misses == 0)
                $display("FAIL: exc_b_hi %b after %b with exc_hi %b after %b, rst %b, at edge %0d",
                         exc_b_hi, exc_b_hi_seen, exc_hi, exc_hi_seen, rst, edges);
            exc_b_misses++;
        end
        exc_hi_seen = exc_hi;
        exc_b_hi_seen = exc_b_hi;
    end

    function automatic real mode_code(input logic differential);
        return ((cx - (differential ? cb : 0.0)) * VEXC + feedthrough) / Q_FINE;
    endfunction

    function automatic real ideal_code();
        return mode_code(diff);
    endfunction

    // waits for the end of the running conversion and sets up the next sensor value
    task automatic finish_conversion(output real result, output logic overflow,
                                     output real low, output real high);
        @(posedge valid);
        #1;
        result   = code_value();
        overflow = ovr;
        low  = residue[0] < residue[1] ? residue[0] : residue[1];
        high = residue[0] > residue[1] ? residue[0] : residue[1];
        if (residue_count != 2) begin
            low  = -1.0;
            high = -1.0;
        end
        residue_count = 0;
    endtask

    task automatic expect_code(input string name, input real result, input real ideal);
        if (result - ideal > 1.0 || ideal - result > 1.0) begin
            $display("FAIL: %s code %0.1f, ideal %0.3f", name, result, ideal);
            failures++;
        end
    endtask

    task automatic check_powerdown(input string name, input logic [15:0] held);
        if (pd_n !== 1'b0 || rst !== 1'b1 || exc_hi !== 1'b0 || exc_b_hi !== 1'b0 || cp !== 1'b0
            || cn !== 1'b0 || fp !== 1'b0 || fn !== 1'b0 || valid !== 1'b0 || code !== held) begin
            $display("FAIL: %s pd_n %b rst %b exc_hi %b exc_b_hi %b cp %b cn %b fp %b fn %b valid %b code %0d",
                     name, pd_n, rst, exc_hi, exc_b_hi, cp, cn, fp, fn, valid, $signed(code));
            failures++;
        end
    endtask

    task automatic expect_flags(input string name, input logic over, input logic stopped);
        if (ovr !== over || err !== stopped) begin
            $display("FAIL: %s ovr %b err %b, expected %b and %b", name, ovr, err, over, stopped);
            failures++;
        end
    endtask

    // stops the clock low for a number of periods in a cycle of the conversion that started last
    task automatic stop_clock(input int cycle, input int periods);
        repeat (cycle) @(posedge clk);
        @(negedge clk);
        #1;
        clock_running = 1'b0;
        #(periods * PERIOD);
        if (clk_lost !== 1'b1) begin
            $display("FAIL: guard not tripped by a stop in cycle %0d", cycle);
            failures++;
        end
        clock_running = 1'b1;
    endtask

    // diff toggled between edges, except in the first cycle of each conversion
    logic toggling = 1'b0;

    always @(posedge clk) begin
        #10;
        if (toggling && !valid)
            diff = ~diff;
    end

    // raises en between edges and checks pd_n, the reset release and the step by edge count
    task automatic wake_up(input string name);
        int count, pd_edge, release_edge, step_edge;
        @(posedge clk);
        #20;
        en = 1'b1;
        pd_edge = 0;
        release_edge = 0;
        step_edge = 0;
        for (count = 1; count <= 90; count++) begin
            @(posedge clk);
            #1;
            if (pd_n && pd_edge == 0)
                pd_edge = count;
            if (!rst && release_edge == 0)
                release_edge = count;
            if (exc_hi && step_edge == 0)
                step_edge = count;
        end
        if (pd_edge != 1 || release_edge != 81 || step_edge != 82) begin
            $display("FAIL: %s wake-up pd_n at edge %0d, reset release %0d, step %0d, expected 1, 81, 82",
                     name, pd_edge, release_edge, step_edge);
            failures++;
        end
    endtask

    real  result, low, high, ideal, error;
    logic overflow;
    real  bases [4] = '{500.0, 2000.0, 3500.0, 4000.0};

    // differential pairs (Ca, Cb) in fF, and whether each overranges
    localparam int PAIRS = 12;
    real  pair_a [PAIRS] = '{1000.0, 3000.0, 2000.0, 0.0, 4000.0, 0.0, 4000.0, 3500.0, 6000.0, 2000.0, 500.0, 1000.0};
    real  pair_b [PAIRS] = '{3000.0, 1000.0, 2000.0, 0.0, 0.0, 4000.0, 4000.0, 500.0, 500.0, 2000.0, 6000.0, 3000.0};
    logic pair_over [PAIRS] = '{0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 1, 0};

    // clock stops: cycle of the conversion, and whether err must follow
    localparam int STOPS = 6;
    int    stop_cycle [STOPS] = '{100, 280, 4, 254, 249, 499};
    logic  stop_flagged [STOPS] = '{1, 1, 0, 0, 1, 0};
    string stop_name [STOPS] = '{"first half's dwell", "second half's coarse phase", "first half's reset",
                                 "second half's reset", "first half's last cycle", "second half's last cycle"};

    initial begin
        real worst_low, worst_high, worst_error, sweep_error;
        real single_error, differential_error;
        int singles, differentials;
        logic [15:0] held;
        string name;

        #130;
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        check_powerdown("after reset", 16'd0);

        // wake-up from reset
        cx = 2000.0;
        wake_up("first");
        finish_conversion(result, overflow, low, high);
        expect_code("first conversion", result, ideal_code());

        // fine sweep across one coarse unit
        sweep_error = 0.0;
        for (int base = 0; base < 4; base++) begin
            worst_low = 1.0e9;
            worst_high = -1.0e9;
            worst_error = 0.0;
            for (int index = 0; index < SWEEP_STEPS; index++) begin
                cx = bases[base] + CX_COARSE * index / SWEEP_STEPS;
                ideal = ideal_code();
                finish_conversion(result, overflow, low, high);
                error = result - ideal;
                if (error < 0.0)
                    error = -error;
                if (error > worst_error)
                    worst_error = error;
                if (low < worst_low)
                    worst_low = low;
                if (high > worst_high)
                    worst_high = high;
                if (low < 32.0 - 1.0e-6 || high > 48.0 + 1.0e-6) begin
                    $display("FAIL: %0.3f fF coarse residue %0.2f to %0.2f fine units", cx, low, high);
                    failures++;
                end
                expect_code($sformatf("%0.3f fF", cx), result, ideal);
                if (overflow !== 1'b0) begin
                    $display("FAIL: %0.3f fF ovr set in range", cx);
                    failures++;
                end
            end
            if (worst_error > sweep_error)
                sweep_error = worst_error;
            $display("sweep %0.1f pF: coarse residue %0.2f to %0.2f fine units, worst end error %0.3f code",
                     bases[base] / 1000.0, worst_low, worst_high, worst_error);
        end

        // sensor near 0 pF with feedthrough opposing the step, so the total is negative
        cx = 0.0;
        feedthrough = -4.0;
        ideal = ideal_code();
        finish_conversion(result, overflow, low, high);
        $display("zero sensor: code %0.1f, ideal %0.3f", result, ideal);
        expect_code("0 pF", result, ideal);
        if (!(result < 0.0)) begin
            $display("FAIL: 0 pF total %0.1f is not negative", result);
            failures++;
        end
        if (overflow !== 1'b0) begin
            $display("FAIL: 0 pF ovr set");
            failures++;
        end

        // comparator offset cancels between halves
        feedthrough = 0.0;
        cx = 2000.0;
        offset_mv = 3.0;
        finish_conversion(result, overflow, low, high);
        expect_code("2 pF with +3 mV comparator offset", result, ideal_code());
        offset_mv = -3.0;
        finish_conversion(result, overflow, low, high);
        expect_code("2 pF with -3 mV comparator offset", result, ideal_code());
        offset_mv = 0.0;

        // overrange and recovery
        cx = 5500.0;
        finish_conversion(result, overflow, low, high);
        if (overflow !== 1'b1) begin
            $display("FAIL: 5.5 pF ovr not set");
            failures++;
        end
        if (span[0] != 172 || span[1] != 172) begin
            $display("FAIL: 5.5 pF coarse ran %0d and %0d cycles, expected 172", span[0], span[1]);
            failures++;
        end
        cx = 2000.0;
        finish_conversion(result, overflow, low, high);
        if (overflow !== 1'b0) begin
            $display("FAIL: ovr not cleared after overrange");
            failures++;
        end
        expect_code("2 pF after overrange", result, ideal_code());

        // power-down in the middle of the coarse phase
        cx = 3000.0;
        finish_conversion(result, overflow, low, high);
        held = code;
        repeat (60) @(posedge clk);
        if (!(cp || cn)) begin
            $display("FAIL: coarse not running when en falls");
            failures++;
        end
        #20;
        en = 1'b0;
        @(posedge clk);
        #1;
        check_powerdown("power-down entry", held);
        for (int count = 0; count < 300; count++) begin
            @(posedge clk);
            #1;
            check_powerdown($sformatf("power-down cycle %0d", count), held);
        end

        // wake-up from power-down
        residue_count = 0;
        wake_up("second");
        finish_conversion(result, overflow, low, high);
        expect_code("first conversion after power-down", result, ideal_code());
        finish_conversion(result, overflow, low, high);
        expect_code("continuous conversion", result, ideal_code());

        // differential pairs, with diff raised in the conversion before, which stays single-ended
        cx = 3000.0;
        cb = 1000.0;
        diff = 1'b1;
        finish_conversion(result, overflow, low, high);
        expect_code("3 pF with diff raised after the start", result, mode_code(1'b0));
        for (int pair = 0; pair < PAIRS; pair++) begin
            cx = pair_a[pair];
            cb = pair_b[pair];
            name = $sformatf("differential (%0.1f, %0.1f) pF", cx / 1000.0, cb / 1000.0);
            ideal = ideal_code();
            finish_conversion(result, overflow, low, high);
            $display("%s: code %0.1f, ideal %0.3f, ovr %b", name, result, ideal, overflow);
            if (!pair_over[pair])
                expect_code(name, result, ideal);
            else if (span[0] != 172 || span[1] != 172) begin
                $display("FAIL: %s coarse ran %0d and %0d cycles, expected 172", name, span[0], span[1]);
                failures++;
            end
            expect_flags(name, pair_over[pair], 1'b0);
        end

        // back to single-ended with Cb still on the sense electrode
        cx = 3000.0;
        cb = 1000.0;
        diff = 1'b0;
        finish_conversion(result, overflow, low, high);
        expect_code("(3, 1) pF with diff dropped after the start", result, mode_code(1'b1));
        finish_conversion(result, overflow, low, high);
        expect_code("3 pF single-ended beside 1 pF", result, mode_code(1'b0));
        expect_flags("3 pF single-ended beside 1 pF", 1'b0, 1'b0);

        // diff toggled at every cycle, so each conversion must hold one mode
        singles = 0;
        differentials = 0;
        toggling = 1'b1;
        for (int index = 0; index < 8; index++) begin
            if (index == 7) begin
                toggling = 1'b0;
                diff = 1'b0;
            end
            finish_conversion(result, overflow, low, high);
            single_error = result - mode_code(1'b0);
            differential_error = result - mode_code(1'b1);
            if (single_error <= 1.0 && single_error >= -1.0)
                singles++;
            else if (differential_error <= 1.0 && differential_error >= -1.0)
                differentials++;
            else begin
                $display("FAIL: toggled diff, conversion %0d code %0.1f, single-ended %0.3f, differential %0.3f",
                         index, result, mode_code(1'b0), mode_code(1'b1));
                failures++;
            end
            expect_flags($sformatf("toggled diff, conversion %0d", index), 1'b0, 1'b0);
        end
        $display("toggled diff: %0d single-ended and %0d differential codes", singles, differentials);
        if (singles == 0 || differentials == 0) begin
            $display("FAIL: toggled diff did not give both modes");
            failures++;
        end

        // clock stops of 2 us, each followed by a clean conversion
        cx = 2000.0;
        cb = 0.0;
        for (int stop = 0; stop < STOPS; stop++) begin
            name = $sformatf("stop in the %s", stop_name[stop]);
            ideal = ideal_code();
            stop_clock(stop_cycle[stop], 20);
            finish_conversion(result, overflow, low, high);
            $display("%s: code %0.1f, ideal %0.3f, ovr %b, err %b", name, result, ideal, overflow, err);

            // a stop while rst is low leaves the code and ovr of that conversion undefined, so only err is checked
            if (stop_flagged[stop] && err !== 1'b1) begin
                $display("FAIL: %s err %b, expected 1", name, err);
                failures++;
            end
            if (!stop_flagged[stop]) begin
                expect_code(name, result, ideal);
                expect_flags(name, 1'b0, 1'b0);
            end
            finish_conversion(result, overflow, low, high);
            expect_code({"conversion after the ", name}, result, ideal);
            expect_flags({"conversion after the ", name}, 1'b0, 1'b0);
        end

        if (exc_b_misses > 0) begin
            $display("FAIL: exc_b_hi moved out of turn %0d times", exc_b_misses);
            failures += exc_b_misses;
        end

        $display("dwell_error_codes = %0.3f", sweep_error);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
