`timescale 1ns / 1ps

module xo_cal_tb;

    parameter int DWELL = 16384;
    parameter int WINDOW = 256;

    localparam real HALF = 15258.789;
    localparam real PERIOD = 2.0 * HALF;
    localparam real EARLY = 0.001;
    localparam real LATE = PERIOD - 0.001;

    logic clk = 1'b0;
    logic rst_n;
    logic amp_ok = 1'b0;
    logic [4:0] code;
    logic det_en, locked, fail, amp_ok_out, clk_en;

    xo_cal #(.DWELL(DWELL), .WINDOW(WINDOW)) dut (
        .clk(clk),
        .rst_n(rst_n),
        .amp_ok(amp_ok),
        .code(code),
        .det_en(det_en),
        .locked(locked),
        .fail(fail),
        .amp_ok_out(amp_ok_out),
        .clk_en(clk_en)
    );

    always #(HALF) clk = !clk;

    // amplitude model, in mV peak
    real gain, onset, trip, tau, delay;
    real amplitude = 0.0;
    bit crystal_open, detector_holds, jitter;
    bit decision = 1'b0;
    int glitch;
    integer seed = 1;

    // bench state
    int failures = 0;
    string case_name = "reset";
    bit watch = 1'b0;
    int cycle = 0;
    int first_ok, fail_rise, fail_fall, clk_en_rise, amp_ok_out_rise, lock_rise, det_en_fall;
    int trace [0:255];
    int change_cycle [0:255];
    int trace_length;
    bit reported_unknown, reported_det_en, reported_dwell, reported_state;

    function automatic real steady(input int k);
        if (crystal_open || k <= onset) return 0.0;
        return gain * (k - onset);
    endfunction

    function automatic int lowest_code();
        for (int k = 0; k < 32; k++)
            if (steady(k) > trip) return k;
        return -1;
    endfunction

    function automatic int lock_code(input int lowest);
        return lowest + 2 > 31 ? 31 : lowest + 2;
    endfunction

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %s: %s (cycle %0d, %0.3f ms)", case_name, message, cycle, $realtime / 1.0e6);
        end
    endtask

    // each sample is computed at one rising edge and taken by the next, and the delay sets how close to that edge it lands
    always @(posedge clk) begin : model
        bit sample;
        if (rst_n === 1'b1) cycle++;
        if (watch && first_ok < 0 && amp_ok === 1'b1) first_ok = cycle;
        amplitude = amplitude + (steady(code) - amplitude) / tau;
        if (det_en === 1'b1) decision = amplitude > trip;
        else if (!detector_holds) decision = 1'b0;
        sample = decision && glitch != cycle + 1;
        if (jitter) amp_ok <= #(($random(seed) & 1) ? LATE : EARLY) sample;
        else amp_ok <= #(delay) sample;
    end

    // unknowns and state rules, checked a quarter period after each edge
    always @(posedge clk) begin
        #(HALF / 2);
        if (watch) check_known();
        #(HALF);
        if (watch) begin
            check_known();
            if (!reported_state && (det_en !== !locked || (locked && !amp_ok_out) || (locked && fail))) begin
                check(1'b0, $sformatf("DET_EN %b, AMP_OK %b and FAIL %b disagree with LOCKED %b", det_en, amp_ok_out, fail, locked));
                reported_state = 1'b1;
            end
        end
    end

    task automatic check_known();
        if (!reported_unknown && ^{code, det_en, locked, fail, amp_ok_out, clk_en} === 1'bx) begin
            check(1'b0, $sformatf("unknown output: CODE %b DET_EN %b LOCKED %b FAIL %b AMP_OK %b CLK_EN %b",
                                   code, det_en, locked, fail, amp_ok_out, clk_en));
            reported_unknown = 1'b1;
        end
    endtask

    always @(det_en) if (watch && rst_n === 1'b1) begin
        if (!reported_det_en && clk !== 1'b0) begin
            check(1'b0, "DET_EN changed while CLK was high");
            reported_det_en = 1'b1;
        end
        if (det_en === 1'b0 && det_en_fall < 0) det_en_fall = cycle;
    end

    always @(code) if (watch && rst_n === 1'b1) begin
        if (!reported_dwell && cycle % DWELL != 0) begin
            check(1'b0, $sformatf("CODE moved to %0d %0d cycles into a dwell", code, cycle % DWELL));
            reported_dwell = 1'b1;
        end
        if (trace_length < 256) begin
            trace[trace_length] = code;
            change_cycle[trace_length] = cycle;
            trace_length++;
        end
    end

    always @(posedge fail) if (watch && fail_rise < 0) fail_rise = cycle;
    always @(negedge fail) if (watch && fail_fall < 0) fail_fall = cycle;
    always @(posedge clk_en) if (watch && clk_en_rise < 0) clk_en_rise = cycle;
    always @(posedge amp_ok_out) if (watch && amp_ok_out_rise < 0) amp_ok_out_rise = cycle;
    always @(posedge locked) if (watch && lock_rise < 0) lock_rise = cycle;

    task automatic defaults();
        gain = 20.0;
        onset = 1.5;
        trip = 95.0;
        tau = DWELL / 16;
        delay = PERIOD / 4;
        crystal_open = 1'b0;
        detector_holds = 1'b1;
        jitter = 1'b0;
        glitch = -1;
    endtask

    task automatic clear_records();
        cycle = 0;
        first_ok = -1;
        fail_rise = -1;
        fail_fall = -1;
        clk_en_rise = -1;
        amp_ok_out_rise = -1;
        lock_rise = -1;
        det_en_fall = -1;
        trace[0] = code;
        change_cycle[0] = 0;
        trace_length = 1;
        reported_unknown = 1'b0;
        reported_det_en = 1'b0;
        reported_dwell = 1'b0;
        reported_state = 1'b0;
    endtask

    // the crystal starts from rest in every case
    task automatic begin_case(input string name);
        watch = 1'b0;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        amplitude = 0.0;
        case_name = name;
        @(negedge clk);
        #(HALF / 2);
        rst_n = 1'b1;
        clear_records();
        watch = 1'b1;
    endtask

    task automatic run_cycles(input int cycles);
        repeat (cycles) @(posedge clk);
        #1;
    endtask

    task automatic run_to(input int target);
        while (cycle < target) @(posedge clk);
        #1;
    endtask

    task automatic wait_lock(input int dwells);
        while (locked !== 1'b1 && cycle < dwells * DWELL) begin
            @(posedge clk);
            #1;
        end
        check(locked === 1'b1, $sformatf("no lock within %0d dwells, CODE %0d", dwells, code));
    endtask

    task automatic check_reset_values(input string when);
        check(code === 5'd31 && det_en === 1'b1 && locked === 1'b0 && fail === 1'b0 && amp_ok_out === 1'b0 && clk_en === 1'b0,
               $sformatf("%s: CODE %0d DET_EN %b LOCKED %b FAIL %b AMP_OK %b CLK_EN %b, not the reset values",
                         when, code, det_en, locked, fail, amp_ok_out, clk_en));
    endtask

    // the codes dwelt by a search that lands at its steady amplitudes within every dwell
    task automatic check_trace(input int lowest, input int first_failing);
        int expected [0:63];
        int length;
        bit same;
        length = 0;
        for (int k = 31; k >= first_failing && k >= 0; k--) expected[length++] = k;
        if (first_failing >= 0 && lowest != first_failing) expected[length++] = first_failing + 1;
        for (int k = first_failing + 2; k <= lowest; k++) expected[length++] = k;
        if (lock_code(lowest) != expected[length - 1]) expected[length++] = lock_code(lowest);
        same = length == trace_length;
        for (int i = 0; i < length && same; i++) same = trace[i] == expected[i];
        if (!same) begin
            check(1'b0, "the codes dwelt differ from the expected search");
            $write("    dwelt:");
            for (int i = 0; i < trace_length; i++) $write(" %0d", trace[i]);
            $write("\n    expected:");
            for (int i = 0; i < length; i++) $write(" %0d", expected[i]);
            $write("\n");
        end
    endtask

    task automatic check_lock(input int expected);
        check(code === expected[4:0], $sformatf("locked at code %0d, expected %0d", code, expected));
        check(fail === 1'b0, "FAIL is high at the lock");
        check(lock_rise >= 0 && lock_rise % DWELL == 0, "LOCKED rose inside a dwell");
        run_cycles(1);
        check(det_en === 1'b0 && det_en_fall == lock_rise, "DET_EN did not fall at the first falling edge after the lock");
    endtask

    // once locked every output stays put, whatever the detector does
    task automatic check_hold(input int cycles, input bit raw_low);
        int held, moved, lost, raw_high;
        held = code;
        moved = 0;
        lost = 0;
        raw_high = 0;
        run_cycles(2);
        repeat (cycles) begin
            @(posedge clk);
            #(HALF / 2);
            if (code !== held[4:0]) moved++;
            if (locked !== 1'b1 || fail !== 1'b0 || det_en !== 1'b0 || amp_ok_out !== 1'b1 || clk_en !== 1'b1) lost++;
            if (amp_ok !== 1'b0) raw_high++;
        end
        check(moved == 0, $sformatf("CODE left %0d in %0d of %0d cycles after the lock", held, moved, cycles));
        check(lost == 0, $sformatf("LOCKED, FAIL, DET_EN, AMP_OK or CLK_EN moved in %0d of %0d cycles after the lock", lost, cycles));
        if (raw_low) check(raw_high == 0, "the comparator flag was not low after the lock, so the case tests nothing");
    endtask

    task automatic check_start();
        check(first_ok > 0, "the comparator flag never rose");
        check(amp_ok_out_rise == first_ok + 1, $sformatf("AMP_OK rose at cycle %0d, expected %0d", amp_ok_out_rise, first_ok + 1));
        check(clk_en_rise == first_ok + 2, $sformatf("CLK_EN rose at cycle %0d, expected %0d", clk_en_rise, first_ok + 2));
    endtask

    // search on amplitudes that settle well inside a dwell
    task automatic normal_search(input string name, input int variant);
        int lowest;
        defaults();
        case (variant)
            1: delay = LATE;
            2: delay = EARLY;
            3: jitter = 1'b1;
            4: detector_holds = 1'b0;
            5: begin onset = -2.0; trip = 30.0; end
            6: trip = 580.0;
            default: ;
        endcase
        begin_case(name);
        lowest = lowest_code();
        wait_lock(40);
        check_lock(lock_code(lowest));
        check_trace(lowest, lowest - 1);
        check_start();
        check(fail_rise < 0, "FAIL rose during the search");
        check_hold(4 * DWELL, variant == 4);
    endtask

    task automatic failing_top_code();
        int lowest;
        defaults();
        crystal_open = 1'b1;
        trip = 145.0;
        begin_case("failing top code");
        run_to(DWELL);
        check(fail === 1'b1 && fail_rise == DWELL, $sformatf("FAIL rose at cycle %0d, expected %0d", fail_rise, DWELL));
        run_to(3 * DWELL + DWELL / 4);
        check(trace_length == 1 && code === 5'd31, "the top code was not dwelt again");
        check(fail === 1'b1 && fail_fall < 0, "FAIL did not stay high on the dead crystal");
        check(clk_en_rise < 0, "CLK_EN rose on the dead crystal");
        check(first_ok < 0, "the dead crystal tripped the comparator");
        crystal_open = 1'b0;
        wait_lock(40);
        lowest = lowest_code();
        check_lock(lock_code(lowest));
        check_trace(lowest, lowest - 1);
        check(fail_fall == 4 * DWELL, $sformatf("FAIL fell at cycle %0d, expected %0d", fail_fall, 4 * DWELL));
        check(clk_en_rise == 4 * DWELL + 1, $sformatf("CLK_EN rose at cycle %0d, expected %0d", clk_en_rise, 4 * DWELL + 1));
        check_hold(2 * DWELL, 1'b0);
    endtask

    // asynchronous reset, asserted while CLK is high
    task automatic pull_reset(input string when);
        @(posedge clk);
        #(HALF / 2);
        watch = 1'b0;
        rst_n = 1'b0;
        #1;
        check_reset_values(when);
        repeat (4) @(negedge clk);
        #1;
        check_reset_values({when, ", four cycles on"});
        #(HALF / 2);
        rst_n = 1'b1;
        clear_records();
        watch = 1'b1;
    endtask

    task automatic reset_mid_search();
        int lowest;
        defaults();
        begin_case("reset mid-search");
        lowest = lowest_code();
        run_to(10 * DWELL + DWELL / 2);
        check(code === 5'd21, $sformatf("CODE %0d before the reset, expected 21", code));
        pull_reset("reset during the search");
        wait_lock(40);
        check(change_cycle[1] == DWELL && trace[1] == 30, "the search did not restart with a full dwell at the top code");
        check_lock(lock_code(lowest));
        check_trace(lowest, lowest - 1);
        check_hold(DWELL, 1'b0);

        pull_reset("reset after the lock");
        run_to(DWELL + 1);
        check(change_cycle[1] == DWELL && trace[1] == 30 && trace_length == 2, "no fresh search after the reset from the lock");

        crystal_open = 1'b1;
        amplitude = 0.0;
        pull_reset("reset on a dead crystal");
        run_to(DWELL + 1);
        check(fail === 1'b1, "FAIL did not rise on the dead crystal");
        pull_reset("reset while FAIL is high");
    endtask

    // the amplitude lags the code, so the first failing code is found late and its neighbour must be dwelt again
    task automatic slow_amplitude(input string name, input real dwells);
        int lowest, first_failing, index;
        defaults();
        tau = dwells * DWELL;
        begin_case(name);
        lowest = lowest_code();
        wait_lock(60);
        index = 0;
        while (index + 1 < trace_length && trace[index + 1] < trace[index]) index++;
        first_failing = trace[index];
        check(first_failing <= lowest - 2, $sformatf("first failing code %0d is not late for k_s %0d, so the case tests nothing", first_failing, lowest));
        check(index + 1 < trace_length && trace[index + 1] == first_failing + 1,
               $sformatf("code %0d was not dwelt again after %0d failed", first_failing + 1, first_failing));
        check(locked === 1'b1 && code >= lowest + 1 && code <= lowest + 3,
               $sformatf("locked at code %0d, more than one code from %0d", code, lowest + 2));
        check(fail_rise < 0, "FAIL rose during the search");
        $display("%s: k_s %0d, first failing code %0d, locked at %0d", name, lowest, first_failing, code);
    endtask

    // one low flag at a chosen raw sample of the dwell that ends at edge dwell * DWELL
    task automatic window_edge(input string name, input int dwell, input int lead, input bit fails);
        int lowest, failing;
        defaults();
        glitch = dwell * DWELL - lead;
        begin_case(name);
        lowest = lowest_code();
        failing = fails ? 32 - dwell : lowest - 1;
        wait_lock(40);
        if (fails) begin
            check_lock(lock_code(failing + 1));
            check_trace(failing + 1, failing);
        end else begin
            check_lock(lock_code(lowest));
            check_trace(lowest, failing);
        end
    endtask

    task automatic confirm_fails();
        int lowest;
        defaults();
        lowest = lowest_code();
        glitch = (35 - lowest) * DWELL - WINDOW / 2;
        begin_case("low flag in the confirming dwell");
        wait_lock(40);
        check_lock(lock_code(lowest) + 1);
        check(trace[trace_length - 2] == lock_code(lowest) && trace[trace_length - 1] == lock_code(lowest) + 1,
               "the lock code did not step up after its confirming dwell failed");
    endtask

    initial begin
        rst_n = 1'b0;
        defaults();

        // +subset keeps the run short at the full dwell
        normal_search("normal search", 0);
        failing_top_code();
        slow_amplitude("slow amplitude", 1.0);
        window_edge("low flag at the window start", 8, WINDOW + 1, 1'b1);
        window_edge("low flag at the window end", 8, 2, 1'b1);
        if (!$test$plusargs("subset")) begin
            reset_mid_search();
            slow_amplitude("slower amplitude", 2.0);
            normal_search("AMP_OK held with the comparator flag low", 4);
            normal_search("decision 1 ps before the edge", 1);
            normal_search("decision 1 ps after the edge", 2);
            normal_search("decision either side of the edge", 3);
            normal_search("lowest code 0", 5);
            normal_search("lowest code 31", 6);
            window_edge("low flag just before the window", 5, WINDOW + 2, 1'b0);
            window_edge("low flag after the window", 5, 1, 1'b0);
            confirm_fails();
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
