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
    localparam int  CYCLE_LIMIT = 600000;
    localparam real GUARD_TIME  = 300.0;
    localparam real GUARD_CLEAR = 5.0;
    localparam int  WAKE_EDGES  = 71;
    localparam int  CONVERSION_CYCLES = 500;
    localparam int  LATENCY_CYCLES = 16;
    localparam int  CONVERSIONS = 2048;
    localparam real RATIO_LSB = 1.0 / 8192.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b0;
    logic        cmp = 1'b0;
    logic        diff = 1'b0;
    logic        ratiometric = 1'b0;
    logic        clk_lost = 1'b0;
    logic        pd_n, rst, exc_hi, exc_b_hi, cp, cn, fp, fn, valid, ovr, err, den;
    logic [15:0] code, ratio;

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

    // edge count and the position in the running conversion, from the wake-up and conversion lengths
    int   edges = 0;
    int   since_wake = 0;
    int   phase = -1;
    int   started = 0;
    int   running = -1;
    int   next_word = 0;
    logic sampled_ratiometric = 1'b0;
    logic sampled_diff = 1'b0;
    int   failures = 0;

    // sensor, feedthrough and offset as set by the cases, taken by each conversion at its start
    real cx = 0.0;
    real cb = 0.0;
    real feedthrough = 0.0;
    real offset_mv = 0.0;
    real sensor_a = 0.0;
    real sensor_b = 0.0;
    real sensor_feed = 0.0;
    real sensor_offset = 0.0;

    // record of each conversion and of its word
    int    start_edge [CONVERSIONS];
    logic  mode_ratio [CONVERSIONS];
    logic  mode_diff [CONVERSIONS];
    logic  role_b [CONVERSIONS];
    real   conv_a [CONVERSIONS];
    real   conv_b [CONVERSIONS];
    real   conv_feed [CONVERSIONS];
    int    own_code [CONVERSIONS];
    logic  own_ovr [CONVERSIONS];
    logic  own_err [CONVERSIONS];
    int    residues [CONVERSIONS];
    real   residue_first [CONVERSIONS];
    real   residue_second [CONVERSIONS];
    int    span_first [CONVERSIONS];
    int    span_second [CONVERSIONS];
    logic  word_seen [CONVERSIONS];
    logic [15:0] word_code [CONVERSIONS];
    logic [15:0] word_ratio [CONVERSIONS];
    logic  word_den [CONVERSIONS];
    logic  word_ovr [CONVERSIONS];
    logic  word_err [CONVERSIONS];

    always @(posedge clk) begin
        edges++;
        if (edges > CYCLE_LIMIT) begin
            $display("FAIL: cycle limit of %0d reached", CYCLE_LIMIT);
            failures++;
            $display("failures = %0d", failures);
            $finish;
        end
    end

    // the modes that the logic registers at this edge
    always @(posedge clk) begin
        sampled_ratiometric = ratiometric;
        sampled_diff = diff;
        #1;
        if (!pd_n) begin
            since_wake = 0;
            phase = -1;
            running = -1;
            next_word = started;
        end else begin
            since_wake++;
            if (since_wake >= WAKE_EDGES)
                phase = (since_wake - WAKE_EDGES) % CONVERSION_CYCLES;

            // own code and flags of the conversion that ended, from the counter, for the reference
            if (dut.count_valid && running >= 0) begin
                own_code[running] = $signed(dut.count_code);
                own_ovr[running] = dut.count_ovr;
                own_err[running] = dut.count_err;
            end
            if (phase == 0) begin
                if (started == CONVERSIONS) begin
                    $display("FAIL: more than %0d conversions", CONVERSIONS);
                    failures++;
                    $finish;
                end
                running = started;
                started++;
                sensor_a = cx;
                sensor_b = cb;
                sensor_feed = feedthrough;
                sensor_offset = offset_mv;
                start_edge[running] = edges;
                mode_ratio[running] = sampled_ratiometric;
                mode_diff[running] = sampled_diff;
                role_b[running] = 1'b0;
                conv_a[running] = cx;
                conv_b[running] = cb;
                conv_feed[running] = feedthrough;
                residues[running] = 0;
                word_seen[running] = 1'b0;
            end
        end
    end

    // behavioural front end, charge in fC, capacitance in fF
    real     charge = 0.0;
    real     lagged = 0.0;
    real     current = 0.0;
    realtime last_time = 0.0;
    logic    exc_last = 1'b0;
    logic    exc_b_last = 1'b0;
    logic    coarse_last = 1'b0;
    real     residue [2];
    int      span [2];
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
                charge += (exc_hi ? 1.0 : -1.0) * (sensor_a * VEXC + sensor_feed);
            exc_last = exc_hi;
        end
        if (exc_b_hi !== exc_b_last) begin
            if (!rst)
                charge += (exc_b_hi ? 1.0 : -1.0) * sensor_b * VEXC;
            exc_b_last = exc_b_hi;
        end
        if (!coarse_last && (cp || cn))
            coarse_start = $realtime;
        if (coarse_last && !(cp || cn) && !rst && running >= 0) begin
            if (residues[running] == 0) begin
                residue_first[running] = (charge < 0.0 ? -charge : charge) / Q_FINE;
                span_first[running] = $rtoi(($realtime - coarse_start) / PERIOD + 0.5);
            end else if (residues[running] == 1) begin
                residue_second[running] = (charge < 0.0 ? -charge : charge) / Q_FINE;
                span_second[running] = $rtoi(($realtime - coarse_start) / PERIOD + 0.5);
            end
            residues[running]++;
        end
        coarse_last = cp || cn;
    end

    // comparator latches on the falling edge, high when the output is above vcm
    always @(negedge clk) begin
        advance();
        cmp <= #1 (-lagged / CF > sensor_offset);
    end

    // conversion spacing
    int last_valid = -1;

    always @(posedge clk) begin
        #1;
        if (!en)
            last_valid = -1;
        else if (valid) begin
            if (last_valid >= 0 && edges - last_valid != CONVERSION_CYCLES) begin
                $display("FAIL: conversions %0d cycles apart, expected %0d", edges - last_valid, CONVERSION_CYCLES);
                failures++;
            end
            last_valid = edges;
        end
    end

    function automatic real code_value();
        return real'($signed(code)) / 2.0;
    endfunction

    function automatic real ratio_of(input logic [15:0] word);
        return real'($signed(word)) * RATIO_LSB;
    endfunction

    // electrodes move only at the start and the step of a half, as the conversion's mode and electrode give
    int   exc_b_misses = 0;
    logic exc_hi_seen = 1'b0;
    logic exc_b_hi_seen = 1'b0;

    task automatic electrode_miss(input string what);
        if (exc_b_misses < 5)
            $display("FAIL: %s, exc_hi %b after %b, exc_b_hi %b after %b, cycle %0d of conversion %0d",
                     what, exc_hi, exc_hi_seen, exc_b_hi, exc_b_hi_seen, phase, running);
        exc_b_misses++;
    endtask

    always @(posedge clk) begin
        logic want_a, want_b;
        #2;
        if (exc_hi === 1'b1 && exc_b_hi === 1'b1)
            electrode_miss("both electrodes high");
        if (pd_n === 1'b1 && running >= 0) begin
            want_a = exc_hi_seen;
            want_b = exc_b_hi_seen;
            if (phase == 0) begin
                want_a = 1'b0;
                want_b = mode_diff[running] && !mode_ratio[running];
            end else if (phase == 11) begin
                if (mode_ratio[running] && exc_b_hi === 1'b1 && exc_hi === 1'b0)
                    role_b[running] = 1'b1;
                want_a = !role_b[running];
                want_b = role_b[running];
                if (!mode_ratio[running])
                    want_b = 1'b0;
            end else if (phase == 250) begin
                want_a = !role_b[running];
                want_b = role_b[running];
            end else if (phase == 261) begin
                want_a = 1'b0;
                want_b = mode_diff[running] && !mode_ratio[running];
            end
            if (exc_hi !== want_a || exc_b_hi !== want_b)
                electrode_miss($sformatf("electrodes %b%b, expected %b%b", exc_hi, exc_b_hi, want_a, want_b));
        end else if (pd_n === 1'b1 && (exc_hi !== 1'b0 || exc_b_hi !== 1'b0))
            electrode_miss("an electrode high before the first conversion");
        exc_hi_seen = exc_hi;
        exc_b_hi_seen = exc_b_hi;
    end

    // reference of the ratio stage, run on every word in the order of the conversions
    localparam int FLOOR  = 512;
    localparam int WINDOW = 8;

    int   reference_misses = 0;
    logic have_last = 1'b0;
    logic last_ratio_mode, last_diff_mode, last_role_b;
    int   last_code;
    logic last_ovr, last_err;
    int   mean_codes [4];
    int   mean_held = 0;
    int   rejected_code = 0;
    logic rejected_clean = 1'b0;
    int   numerator_count = 0;
    logic reference_due = 1'b0;

    function automatic int mean_sum();
        int total = 0;
        for (int index = 0; index < mean_held; index++)
            total += mean_codes[index];
        return total;
    endfunction

    function automatic real ideal_of(input int index);
        if (mode_ratio[index] && role_b[index])
            return conv_b[index] * VEXC / Q_FINE;
        else if (mode_diff[index] && !mode_ratio[index])
            return ((conv_a[index] - conv_b[index]) * VEXC + conv_feed[index]) / Q_FINE;
        return (conv_a[index] * VEXC + conv_feed[index]) / Q_FINE;
    endfunction

    task automatic reference_miss(input int index, input string what);
        if (reference_misses < 10)
            $display("FAIL: conversion %0d (ratiometric %b, diff %b, den %b): %s",
                     index, mode_ratio[index], mode_diff[index], role_b[index], what);
        reference_misses++;
    endtask

    task automatic reference_word(input int index);
        logic fresh, want_b, lacking, saturated, want_ovr, want_err, clean, near, agrees, accepted;
        int   own, numerator, denominator, held, total, a_code, b_code;
        longint quotient;
        logic [15:0] want_ratio;
        real  error;

        fresh = !have_last || mode_ratio[index] != last_ratio_mode || mode_diff[index] != last_diff_mode;
        if (fresh) begin
            mean_held = 0;
            rejected_clean = 1'b0;
            numerator_count = 0;
            reference_due = 1'b0;
        end
        want_b = 1'b0;
        if (mode_ratio[index] && mode_diff[index])
            want_b = !fresh && !last_role_b;
        else if (mode_ratio[index])
            want_b = fresh || reference_due;
        if (role_b[index] !== want_b)
            reference_miss(index, $sformatf("electrode %s, expected %s", role_b[index] ? "b" : "a", want_b ? "b" : "a"));

        // every clean code within one code of its ideal
        own = own_code[index];
        error = real'(own) / 2.0 - ideal_of(index);
        if (!own_ovr[index] && !own_err[index] && (error > 1.0 || error < -1.0))
            reference_miss(index, $sformatf("code %0.1f, ideal %0.3f", real'(own) / 2.0, ideal_of(index)));

        numerator = 0;
        denominator = 0;
        lacking = 1'b0;
        saturated = 1'b0;
        want_ovr = own_ovr[index];
        want_err = own_err[index];
        if (mode_ratio[index] && !mode_diff[index]) begin
            held = mean_held;
            total = mean_sum();
            if (role_b[index]) begin
                clean = own >= FLOOR && !own_ovr[index] && !own_err[index];
                near = held == 0 || (own * held - total <= WINDOW * held && total - own * held <= WINDOW * held);
                agrees = rejected_clean && own - rejected_code <= WINDOW && rejected_code - own <= WINDOW;
                accepted = clean && (near || agrees);
                if (clean && near) begin
                    for (int place = 3; place > 0; place--)
                        mean_codes[place] = mean_codes[place - 1];
                    mean_codes[0] = own;
                    if (mean_held < 4)
                        mean_held++;
                end else if (clean && agrees) begin
                    mean_codes[0] = own;
                    mean_codes[1] = rejected_code;
                    mean_held = 2;
                end
                rejected_clean = clean && !accepted;
                rejected_code = own;
                numerator_count = 0;
                reference_due = !accepted;
                lacking = !accepted;
                numerator = own * mean_held;
                denominator = mean_sum();
            end else begin
                lacking = held == 0;
                numerator = own * held;
                denominator = total;
                numerator_count++;
                reference_due = numerator_count == 15;
            end
        end else if (mode_ratio[index]) begin
            a_code = role_b[index] ? last_code : own;
            b_code = role_b[index] ? own : last_code;
            lacking = fresh;
            numerator = a_code - b_code;
            denominator = a_code + b_code;
            saturated = denominator < FLOOR;
            if (!fresh) begin
                want_ovr |= last_ovr;
                want_err |= last_err;
            end
        end
        if (lacking || (mode_ratio[index] && (numerator < 0 ? -numerator : numerator) >= 4 * denominator))
            saturated = 1'b1;

        want_ratio = 16'h0000;
        if (mode_ratio[index]) begin
            if (lacking)
                want_ratio = 16'h7fff;
            else if (saturated)
                want_ratio = numerator < 0 ? 16'h8000 : 16'h7fff;
            else begin
                quotient = (longint'(numerator < 0 ? -numerator : numerator) * 8192) / longint'(denominator);
                want_ratio = numerator < 0 ? -16'(quotient) : 16'(quotient);
            end
            want_ovr |= saturated;
        end
        if (word_code[index] !== 16'(own) || word_ratio[index] !== want_ratio || word_den[index] !== want_b
            || word_ovr[index] !== want_ovr || word_err[index] !== want_err)
            reference_miss(index, $sformatf("code %0d ratio %h den %b ovr %b err %b, expected %0d %h %b %b %b",
                                            $signed(word_code[index]), word_ratio[index], word_den[index],
                                            word_ovr[index], word_err[index], own, want_ratio, want_b,
                                            want_ovr, want_err));

        have_last = 1'b1;
        last_ratio_mode = mode_ratio[index];
        last_diff_mode = mode_diff[index];
        last_role_b = role_b[index];
        last_code = own;
        last_ovr = own_ovr[index];
        last_err = own_err[index];
    endtask

    // each word belongs to the oldest conversion without one, and comes a fixed latency after its end
    int latency_misses = 0;

    always @(posedge clk) begin
        #3;
        if (!pd_n)
            have_last = 1'b0;
        if (valid === 1'b1) begin
            if (next_word >= started || edges != start_edge[next_word] + CONVERSION_CYCLES + LATENCY_CYCLES) begin
                if (latency_misses < 5)
                    $display("FAIL: word at edge %0d, conversion %0d started at edge %0d, expected %0d cycles after its end",
                             edges, next_word, start_edge[next_word], LATENCY_CYCLES);
                latency_misses++;
            end
            if (next_word < started) begin
                word_seen[next_word] = 1'b1;
                word_code[next_word] = code;
                word_ratio[next_word] = ratio;
                word_den[next_word] = den;
                word_ovr[next_word] = ovr;
                word_err[next_word] = err;
                reference_word(next_word);
                next_word++;
            end
        end
    end

    function automatic real mode_code(input logic differential);
        return ((cx - (differential ? cb : 0.0)) * VEXC + feedthrough) / Q_FINE;
    endfunction

    function automatic real ideal_code();
        return mode_code(diff);
    endfunction

    // waits for the word of one conversion, numbered from the first after reset
    int returned = -1;

    task automatic finish_word(input int target, output real result, output logic overflow,
                               output real low, output real high);
        while (!(target < started && word_seen[target] === 1'b1)) begin
            @(posedge clk);
            #4;
        end
        returned = target;
        result   = code_value();
        overflow = ovr;
        residue[0] = residue_first[target];
        residue[1] = residue_second[target];
        span[0] = span_first[target];
        span[1] = span_second[target];
        low  = residue[0] < residue[1] ? residue[0] : residue[1];
        high = residue[0] > residue[1] ? residue[0] : residue[1];
        if (residues[target] != 2) begin
            low  = -1.0;
            high = -1.0;
        end
    endtask

    // the first conversion to start after the call, which takes the sensor and modes set before it
    task automatic finish_conversion(output real result, output logic overflow, output real low, output real high);
        finish_word(started, result, overflow, low, high);
    endtask

    task automatic finish_running(output real result, output logic overflow, output real low, output real high);
        finish_word(started - 1, result, overflow, low, high);
    endtask

    task automatic finish_following(output real result, output logic overflow, output real low, output real high);
        finish_word(returned + 1, result, overflow, low, high);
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

    // checks the word just returned: den, saturation or a ratio within tolerance of the ideal
    task automatic expect_ratio(input string name, input logic want_den, input logic saturates,
                                input real ideal, input real tolerance);
        real value, miss;
        value = ratio_of(ratio);
        miss = value - ideal;
        if (den !== want_den) begin
            $display("FAIL: %s den %b, expected %b", name, den, want_den);
            failures++;
        end
        if (saturates && (ovr !== 1'b1 || (ratio !== 16'h7fff && ratio !== 16'h8000))) begin
            $display("FAIL: %s ratio %h ovr %b, expected saturation with ovr", name, ratio, ovr);
            failures++;
        end
        if (!saturates && (ovr !== 1'b0 || miss > tolerance || miss < -tolerance)) begin
            $display("FAIL: %s ratio %0.5f ovr %b, ideal %0.5f within %0.5f", name, value, ovr, ideal, tolerance);
            failures++;
        end
    endtask

    // a quotient of two codes, each within one code of its ideal, and the truncation
    function automatic real quotient_tolerance(input real numerator_fF, input real denominator_fF);
        real numerator_codes, denominator_codes;
        numerator_codes = numerator_fF * VEXC / Q_FINE;
        denominator_codes = denominator_fF * VEXC / Q_FINE;
        return (numerator_codes + denominator_codes) / (denominator_codes * denominator_codes) + RATIO_LSB;
    endfunction

    // stops the clock low for a number of periods in a cycle of the next conversion, or of the next denominator
    task automatic stop_clock(input int cycle, input int periods, input logic denominator);
        do begin
            do begin
                @(posedge clk);
                #2;
            end while (phase != 0);
            if (denominator)
                repeat (12) @(posedge clk);
        end while (denominator && role_b[running] !== 1'b1);
        repeat (denominator ? cycle - 12 : cycle) @(posedge clk);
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

    // diff toggled between edges except in the first cycle of each conversion, or both modes changed at every cycle
    logic toggling = 1'b0;
    logic toggling_both = 1'b0;
    int   toggle_seed = 7;

    always @(posedge clk) begin
        logic [1:0] modes, changed;
        #10;
        if (toggling && phase != 0)
            diff = ~diff;
        if (toggling_both) begin
            changed = 2'($unsigned($random(toggle_seed)) % 3) + 2'd1;
            modes = {ratiometric, diff} ^ changed;
            ratiometric = modes[1];
            diff = modes[0];
        end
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

    // references that a denominator must reject: open, below 256 codes, overranged
    localparam int BAD_REFERENCES = 3;
    real   bad_reference [BAD_REFERENCES] = '{0.0, 400.0, 5500.0};
    string bad_name [BAD_REFERENCES] = '{"open reference", "reference below 256 codes", "overranged reference"};

    // quotients of a / Cref, (Ca, Cref) in fF
    localparam int QUOTIENTS = 4;
    real  quotient_a [QUOTIENTS] = '{3000.0, 3990.0, 4500.0, 5000.0};
    real  quotient_ref [QUOTIENTS] = '{1500.0, 1000.0, 1000.0, 1000.0};
    logic quotient_over [QUOTIENTS] = '{0, 0, 1, 1};

    // positions of a differential gap sensor, Ca = C0 / (1 - u) and Cb = C0 / (1 + u)
    localparam int MOVES = 12;
    localparam real GAP_C0 = 2000.0;
    real moves [MOVES] = '{0.0, 0.25, -0.25, 0.1, 0.4, -0.4, -0.1, 0.3, 0.0, -0.3, 0.2, 0.05};

    initial begin
        real worst_low, worst_high, worst_error, sweep_error;
        real single_error, differential_error;
        real expected, tolerance, a_codes, b_codes;
        int singles, differentials, count, rejected, numerators, denominators, last_denominator;
        int partner, mode_seen [4];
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
        finish_running(result, overflow, low, high);
        expect_code("first conversion", result, ideal_code());
        if (ratio !== 16'h0000 || den !== 1'b0) begin
            $display("FAIL: single-ended ratio %h den %b, expected 0 and 0", ratio, den);
            failures++;
        end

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
        wake_up("second");
        finish_running(result, overflow, low, high);
        expect_code("first conversion after power-down", result, ideal_code());
        finish_conversion(result, overflow, low, high);
        expect_code("continuous conversion", result, ideal_code());

        // differential pairs, with diff raised in the conversion before, which stays single-ended
        cx = 3000.0;
        cb = 1000.0;
        finish_conversion(result, overflow, low, high);
        diff = 1'b1;
        finish_running(result, overflow, low, high);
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
        finish_conversion(result, overflow, low, high);
        diff = 1'b0;
        finish_running(result, overflow, low, high);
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
            finish_following(result, overflow, low, high);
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
            stop_clock(stop_cycle[stop], 20, 1'b0);
            finish_running(result, overflow, low, high);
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
            finish_following(result, overflow, low, high);
            expect_code({"conversion after the ", name}, result, ideal);
            expect_flags({"conversion after the ", name}, 1'b0, 1'b0);
        end


        // a / Cref with (Ca, Cref) = (3, 2) pF, a denominator first and then one in 16
        cx = 3000.0;
        cb = 2000.0;
        ratiometric = 1'b1;
        tolerance = quotient_tolerance(cx, cb);
        finish_conversion(result, overflow, low, high);
        expect_code("first denominator", result, cb * VEXC / Q_FINE);
        expect_ratio("first denominator", 1'b1, 1'b0, 1.0, RATIO_LSB);
        denominators = 1;
        last_denominator = 0;
        for (int index = 1; index < 50; index++) begin
            finish_following(result, overflow, low, high);
            if (den) begin
                if (index - last_denominator != 16) begin
                    $display("FAIL: denominators %0d conversions apart, expected 16", index - last_denominator);
                    failures++;
                end
                last_denominator = index;
                denominators++;
                expect_ratio($sformatf("(3, 2) pF, denominator %0d", index), 1'b1, 1'b0, 1.0, 2.0 * tolerance);
            end else begin
                expect_code($sformatf("(3, 2) pF, numerator %0d", index), result, cx * VEXC / Q_FINE);
                expect_ratio($sformatf("(3, 2) pF, numerator %0d", index), 1'b0, 1'b0, 1.5, tolerance);
            end
        end
        $display("a / Cref (3, 2) pF: %0d denominators in 50 conversions, ratio %0.5f", denominators, ratio_of(ratio));
        if (denominators != 4) begin
            $display("FAIL: %0d denominators in 50 conversions, expected 4", denominators);
            failures++;
        end

        // references that are rejected, each followed by denominators until the reference returns
        for (int bad = 0; bad < BAD_REFERENCES; bad++) begin
            cb = bad_reference[bad];
            rejected = 0;
            count = 0;
            while (rejected < 3 && count < 40) begin
                finish_following(result, overflow, low, high);
                count++;
                if (den && word_seen[returned] && conv_b[returned] == cb) begin
                    expect_ratio($sformatf("%s, denominator %0d", bad_name[bad], rejected), 1'b1, 1'b1, 0.0, 0.0);
                    rejected++;
                end else if (!den)
                    expect_ratio($sformatf("%s, numerator", bad_name[bad]), 1'b0, 1'b0, 1.5, tolerance);
            end
            if (rejected < 3) begin
                $display("FAIL: %s, %0d denominators in %0d conversions", bad_name[bad], rejected, count);
                failures++;
            end
            cb = 2000.0;
            finish_conversion(result, overflow, low, high);
            expect_ratio({bad_name[bad], ", denominator after it returns"}, 1'b1, 1'b0, 1.0, 2.0 * tolerance);
            finish_following(result, overflow, low, high);
            expect_ratio({bad_name[bad], ", numerator after it returns"}, 1'b0, 1'b0, 1.5, tolerance);
            $display("%s: %0d rejected denominators, then ratio %0.5f", bad_name[bad], rejected, ratio_of(ratio));
        end

        // a denominator flagged by err, then a denominator again
        stop_clock(100, 20, 1'b1);
        finish_running(result, overflow, low, high);
        expect_flags("denominator with a clock stop", 1'b1, 1'b1);
        expect_ratio("denominator with a clock stop", 1'b1, 1'b1, 0.0, 0.0);
        finish_following(result, overflow, low, high);
        expect_flags("denominator after the clock stop", 1'b0, 1'b0);
        expect_ratio("denominator after the clock stop", 1'b1, 1'b0, 1.0, 2.0 * tolerance);
        finish_following(result, overflow, low, high);
        expect_ratio("numerator after the clock stop", 1'b0, 1'b0, 1.5, tolerance);

        // a reference that steps by 10%: the first denominator is rejected and the second restarts the mean
        cb = 2200.0;
        count = 0;
        do begin
            finish_following(result, overflow, low, high);
            count++;
        end while (!(den && conv_b[returned] == cb) && count < 20);
        expect_ratio("stepped reference, first denominator", 1'b1, 1'b1, 0.0, 0.0);
        finish_following(result, overflow, low, high);
        expect_ratio("stepped reference, second denominator", 1'b1, 1'b0, 1.0, 2.0 * quotient_tolerance(cb, cb));
        for (int index = 0; index < 3; index++) begin
            finish_following(result, overflow, low, high);
            expect_ratio("stepped reference, numerator", 1'b0, 1'b0, cx / cb, quotient_tolerance(cx, cb));
        end
        $display("stepped reference: ratio %0.5f against %0.5f", ratio_of(ratio), cx / cb);

        // quotients of 2, 3.99 and past 4, each after a mode change that empties the mean
        for (int index = 0; index < QUOTIENTS; index++) begin
            ratiometric = 1'b0;
            cx = quotient_a[index];
            cb = quotient_ref[index];
            finish_conversion(result, overflow, low, high);
            ratiometric = 1'b1;
            finish_conversion(result, overflow, low, high);
            expect_ratio("denominator after a mode change", 1'b1, 1'b0, 1.0, RATIO_LSB);
            finish_following(result, overflow, low, high);
            name = $sformatf("quotient (%0.2f, %0.2f) pF", cx / 1000.0, cb / 1000.0);
            $display("%s: ratio %h (%0.5f), ovr %b", name, ratio, ratio_of(ratio), ovr);
            expect_ratio(name, 1'b0, quotient_over[index], cx / cb, quotient_tolerance(cx, cb));
            if (quotient_over[index] && ratio !== 16'h7fff) begin
                $display("FAIL: %s ratio %h, expected 7fff", name, ratio);
                failures++;
            end
        end

        // (a - b) / (a + b) of a fixed pair, a first and then b and a in turn
        cx = 2500.0;
        cb = 1500.0;
        diff = 1'b1;
        finish_conversion(result, overflow, low, high);
        expect_code("first a of (a - b) / (a + b)", result, cx * VEXC / Q_FINE);
        expect_ratio("first a of (a - b) / (a + b)", 1'b0, 1'b1, 0.0, 0.0);
        for (int index = 1; index < 6; index++) begin
            finish_following(result, overflow, low, high);
            expect_code("(a - b) / (a + b) of (2.5, 1.5) pF", result, (index % 2 ? cb : cx) * VEXC / Q_FINE);
            expect_ratio("(a - b) / (a + b) of (2.5, 1.5) pF", index % 2, 1'b0, 0.25,
                         2.0 / ((cx + cb) * VEXC / Q_FINE) + RATIO_LSB);
        end
        $display("(a - b) / (a + b) of (2.5, 1.5) pF: ratio %0.5f", ratio_of(ratio));

        // a gap sensor that moves at every conversion, each ratio against its own two conversions
        for (int index = 0; index < MOVES; index++) begin
            cx = GAP_C0 / (1.0 - moves[index]);
            cb = GAP_C0 / (1.0 + moves[index]);
            finish_following(result, overflow, low, high);
            partner = returned - 1;
            if (den) begin
                a_codes = conv_a[partner] * VEXC / Q_FINE;
                b_codes = conv_b[returned] * VEXC / Q_FINE;
            end else begin
                a_codes = conv_a[returned] * VEXC / Q_FINE;
                b_codes = conv_b[partner] * VEXC / Q_FINE;
            end
            expected = (a_codes - b_codes) / (a_codes + b_codes);
            expect_ratio($sformatf("moving gap sensor, conversion %0d", index), den, 1'b0, expected,
                         2.0 / (a_codes + b_codes) + RATIO_LSB);
        end

        // both modes changed at every cycle, each word checked by the reference against the mode it started in
        for (int index = 0; index < 4; index++)
            mode_seen[index] = 0;
        cx = 3000.0;
        cb = 1000.0;
        toggling_both = 1'b1;
        for (int index = 0; index < 24; index++) begin
            finish_following(result, overflow, low, high);
            mode_seen[{mode_ratio[returned], mode_diff[returned]}]++;
        end
        toggling_both = 1'b0;
        ratiometric = 1'b0;
        diff = 1'b0;
        finish_conversion(result, overflow, low, high);
        expect_code("single-ended after the toggled modes", result, ideal_code());
        $display("toggled modes: %0d single-ended, %0d differential, %0d a / Cref, %0d (a - b) / (a + b) words",
                 mode_seen[0], mode_seen[1], mode_seen[2], mode_seen[3]);
        if (mode_seen[0] == 0 || mode_seen[1] == 0 || mode_seen[2] == 0 || mode_seen[3] == 0) begin
            $display("FAIL: toggled modes did not give all four");
            failures++;
        end

        if (latency_misses > 0) begin
            $display("FAIL: %0d words out of their place, %0d cycles after the conversion's end", latency_misses,
                     LATENCY_CYCLES);
            failures += latency_misses;
        end
        if (reference_misses > 0) begin
            $display("FAIL: %0d words differ from the reference", reference_misses);
            failures += reference_misses;
        end
        if (exc_b_misses > 0) begin
            $display("FAIL: electrodes moved out of turn %0d times", exc_b_misses);
            failures += exc_b_misses;
        end

        $display("latency: every word of %0d came %0d cycles after its conversion's end", next_word, LATENCY_CYCLES);
        $display("dwell_error_codes = %0.3f", sweep_error);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
