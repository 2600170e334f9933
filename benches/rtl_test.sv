`timescale 1ns / 1ps

module rtl_test;

    localparam real ClockPeriod = 20.0;
    localparam real LaserPeriod = 256.0;
    localparam real CalWindow = 80.0;
    localparam real PulseWidth = 2.0;
    localparam real HitWidth = 5.0;
    localparam real Settle = 150.0;
    localparam int  MaxTransitions = 4096;

    // The search holds the LSB within s/2 of 125 ps only for the s that the
    // threshold is set for (1.71 %, logic page), so a table with smaller steps
    // is held to that s.
    localparam real ThresholdStep = 0.0171;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        enable = 1'b0;
    logic        hit = 1'b0;
    logic        stop = 1'b0;
    logic        gate = 1'b0;

    logic        arm, cal_mode, cal_start, cal_stop, clear;
    logic [5:0]  dac_code;
    logic [7:0]  q, count;
    logic        ovf, strobe, valid;
    logic [10:0] code, cal_code;
    logic        code_ready, code_bubble, code_overflow, empty_frame, cal_done, cal_timeout;

    kengro_ctrl ctrl (.*);

    // gate forces arm low between the logic and the macro, as a gating of the
    // SPAD in the middle of a conversion would
    kengro_model macro (
        .hit       (hit),
        .stop      (stop),
        .arm       (arm && !gate),
        .cal_mode  (cal_mode),
        .cal_start (cal_start),
        .cal_stop  (cal_stop),
        .clear     (clear),
        .code      (dac_code),
        .q         (q),
        .count     (count),
        .ovf       (ovf),
        .strobe    (strobe),
        .valid     (valid)
    );

    always #(ClockPeriod / 2) clk = ~clk;

    // the model's parameter table, read again for the expected codes
    real period [64];
    real skew [8];
    real bend [MaxTransitions + 1];
    int  bend_count;
    real start_hit, start_cal, stop_stop, stop_cal;
    string table_path;

    task automatic read_table();
        string line, name;
        int    file, index, seen;
        real   value;

        if (!$value$plusargs("params=%s", table_path))
            $fatal(1, "rtl_test: no +params=FILE");
        file = $fopen(table_path, "r");
        if (file == 0)
            $fatal(1, "rtl_test: cannot open %s", table_path);
        seen = 0;
        bend_count = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            if ($sscanf(line, "%s %d %f", name, index, value) != 3)
                continue;
            seen += 1;
            if (name == "period")
                period[index] = value;
            else if (name == "skew")
                skew[index] = value;
            else if (name == "bend")
                bend[index] = value;
            else if (name == "bend_count")
                bend_count = $rtoi(value);
            else if (name == "start_latency_hit")
                start_hit = value;
            else if (name == "start_latency_cal")
                start_cal = value;
            else if (name == "stop_latency_stop")
                stop_stop = value;
            else if (name == "stop_latency_cal")
                stop_cal = value;
            else
                seen -= 1;
        end
        $fclose(file);
        if (seen != 64 + 8 + bend_count + 5)
            $fatal(1, "rtl_test: %s gave %0d of the entries the expected codes need", table_path, seen);
    endtask

    // model equations: transition k falls (k + skew + bend) P / 8 after the origin
    function automatic real offset(input int k, input real ring);
        real stretch;
        stretch = bend_count == 0 ? 0.0 : bend[k <= bend_count ? k : bend_count];
        return (k + skew[k % 8] + stretch) * ring / 8.0;
    endfunction

    function automatic int transitions(input real span, input real ring);
        int k;
        k = 0;
        while (k < MaxTransitions && offset(k + 1, ring) <= span)
            k += 1;
        return k;
    endfunction

    function automatic int reading_of(input int trial);
        return transitions(CalWindow + stop_cal - start_cal, period[trial]);
    endfunction

    function automatic bit kept(input int trial);
        return reading_of(trial) < 2048 && reading_of(trial) <= ctrl.Threshold;
    endfunction

    function automatic int searched_code();
        int result;
        result = 0;
        for (int bit_index = 5; bit_index >= 0; bit_index--)
            if (kept(result | (1 << bit_index)))
                result |= 1 << bit_index;
        return result;
    endfunction

    function automatic int converted(input real interval);
        return transitions(interval + stop_stop - start_hit, period[dac_code]);
    endfunction

    // interval whose freeze falls midway between transitions n and n + 1
    function automatic real interval_for(input int n);
        real low;
        low = n == 0 ? 0.0 : offset(n, period[dac_code]);
        return (low + offset(n + 1, period[dac_code])) / 2.0 - stop_stop + start_hit;
    endfunction

    // checks
    int failures = 0;

    task automatic check(input bit passed, input string name, input string detail);
        if (!passed)
            failures += 1;
        $display("rtl check %-28s %s  %s", name, passed ? "ok  " : "FAIL", detail);
    endtask

    // results in the reference domain
    int    results, empties, during_search;
    int    last_code;
    bit    last_overflow, last_bubble;
    bit    searching = 1'b0;

    always @(posedge clk) begin
        if (code_ready) begin
            results       += 1;
            last_code     = code;
            last_overflow = code_overflow;
            last_bubble   = code_bubble;
        end
        if (empty_frame)
            empties += 1;
        if (searching && (code_ready || empty_frame))
            during_search += 1;
    end

    // search steps against the equations
    int step_errors, steps;

    always @(posedge clk)
        if (ctrl.state == ctrl.CalRead) begin
            steps += 1;
            if (ctrl.captured_code !== 11'(reading_of(dac_code) > 2047 ? 2047 : reading_of(dac_code))
                || ctrl.step_fits !== kept(dac_code))
                step_errors += 1;
            $display("rtl step code=%0d reading=%0d expected=%0d kept=%0d", dac_code, ctrl.captured_code,
                     reading_of(dac_code) > 2047 ? 2047 : reading_of(dac_code), ctrl.step_fits);
        end

    // laser stops
    bit laser = 1'b0;
    bit in_window = 1'b0;
    int window_stops;

    always @(posedge cal_start) in_window = 1'b1;
    always @(posedge cal_stop)  in_window = 1'b0;

    // The callers time these pulses in fork-join blocks, because Icarus shares
    // an automatic task's arguments between forked calls.
    task stop_pulse();
        if (in_window)
            window_stops += 1;
        stop = 1'b1;
        #(PulseWidth);
        stop = 1'b0;
    endtask

    task hit_pulse();
        hit = 1'b1;
        #(HitWidth);
        hit = 1'b0;
    endtask

    // from 100 ns after enable, so that stops fall inside the first and third runs
    initial begin
        wait (laser);
        #100.0;
        while (laser) begin
            stop_pulse();
            #(LaserPeriod - PulseWidth);
        end
    end

    task automatic calibrate(input string name);
        real enabled, done;
        int  wait_periods;

        steps = 0;
        step_errors = 0;
        window_stops = 0;
        during_search = 0;
        @(negedge clk);
        enabled = $realtime;
        enable = 1'b1;
        searching = 1'b1;
        laser = 1'b1;
        wait_periods = 0;
        while (!cal_done && wait_periods < 60) begin
            @(posedge clk);
            wait_periods += 1;
        end
        done = $realtime;
        laser = 1'b0;

        // the last step's toggle crosses after cal_done and must give no result
        #(Settle);
        searching = 1'b0;

        check(cal_done && done - enabled <= 1000.0, {name, "_time"},
              $sformatf("cal_done %0.1f ns after enable", done - enabled));
        check(!cal_timeout && steps == 6 && step_errors == 0, {name, "_steps"},
              $sformatf("%0d steps, %0d readings or decisions off the equations, timeout %0d",
                        steps, step_errors, cal_timeout));
        check(dac_code == searched_code(), {name, "_code"},
              $sformatf("code %0d, equations give %0d", dac_code, searched_code()));
        check(during_search == 0, {name, "_quiet"}, $sformatf("%0d results during the search", during_search));
    endtask

    task automatic clear_results();
        results = 0;
        empties = 0;
        last_code = -1;
    endtask

    // one photon an interval before the stop, then the result
    task automatic convert(input string name, input real interval);
        int expected;

        clear_results();
        expected = converted(interval);
        fork
            #10.0 hit_pulse();
            #(10.0 + interval) stop_pulse();
        join
        #(Settle);
        check(results == 1 && empties == 0
              && last_code == (expected > 2047 ? 2047 : expected)
              && last_overflow == (expected > 2047) && !last_bubble, name,
              $sformatf("%0.4f ns: code %0d overflow %0d bubble %0d, equations give %0d",
                        interval, last_code, last_overflow, last_bubble, expected));
    endtask

    task automatic empty(input string name);
        clear_results();
        #10.0 stop_pulse();
        #(Settle);
        check(results == 0 && empties == 1, name, $sformatf("%0d results, %0d empty frames", results, empties));
    endtask

    real largest_step, lsb_ns;
    int  first_code;

    initial begin
        read_table();
        largest_step = ThresholdStep;
        for (int c = 0; c < 63; c++)
            if (period[c] / period[c + 1] - 1.0 > largest_step)
                largest_step = period[c] / period[c + 1] - 1.0;

        #5.0 rst_n = 1'b0;
        #40.0 rst_n = 1'b1;
        repeat (3) @(posedge clk);

        // search, with laser stops running through it
        calibrate("search");
        check(window_stops > 0, "search_stops_ignored", $sformatf("%0d laser stops inside calibration runs", window_stops));
        lsb_ns = period[dac_code] / 8.0;
        check(lsb_ns >= 0.125 * (1.0 - largest_step / 2) && lsb_ns <= 0.125 * (1.0 + largest_step / 2), "search_lsb",
              $sformatf("LSB %0.2f ps at code %0d, step s %0.2f %%", lsb_ns * 1000.0, dac_code, largest_step * 100.0));
        first_code = dac_code;

        // intervals across the range
        convert("interval_1_8ns", 1.8436);
        convert("interval_35ns", 35.3435);
        convert("interval_130ns", 130.031);
        convert("interval_240ns", 240.0311);
        convert("code_64", interval_for(64));
        convert("code_1024", interval_for(1024));
        convert("code_1930", interval_for(1930));

        // every fine code
        for (int fine = 0; fine < 8; fine++)
            convert($sformatf("fine_%0d", fine), interval_for(320 + fine));

        // both ends of the window, and past it
        convert("shortest", 0.01);
        convert("longest", interval_for(2047));
        convert("overflow", interval_for(2055));

        // arm falls and rises in a conversion, with hit edges around it
        clear_results();
        fork
            #10.0 hit_pulse();
            begin #30.0 gate = 1'b1; #10.0 gate = 1'b0; end
            #32.0 hit_pulse();
            #50.0 hit_pulse();
            #70.0 stop_pulse();
        join
        #(Settle);
        check(results == 1 && last_code == converted(60.0), "gating",
              $sformatf("%0d results, code %0d, equations give %0d for the first photon", results, last_code,
                        converted(60.0)));

        // a photon between stop and strobe starts nothing
        clear_results();
        fork
            #10.0 hit_pulse();
            #30.0 stop_pulse();
            #31.0 hit_pulse();
        join
        #(Settle);
        check(results == 1 && last_code == converted(20.0), "photon_before_strobe",
              $sformatf("code %0d, equations give %0d", last_code, converted(20.0)));
        empty("photon_before_strobe_empty");

        // enable again with a start left set
        clear_results();
        #10.0 hit_pulse();
        #20.0 enable = 1'b0;
        repeat (3) @(posedge clk);
        calibrate("restart");
        check(dac_code == first_code, "restart_same_code", $sformatf("code %0d, first search %0d", dac_code, first_code));
        convert("restart_interval", 100.0);

        $display("rtl table=%s code=%0d lsb_ps=%0.2f", table_path, dac_code, lsb_ns * 1000.0);
        $display("failures = %0d", failures);
        $finish;
    end

    // no run may hang
    initial begin
        #200000.0;
        $fatal(1, "rtl_test: still running at 200 us");
    end

endmodule
