`timescale 1ns / 1ps

// The flow compiles this bench with the routed netlist in place of the RTL.
module rtl_activity;

    localparam real ClockPeriod = 20.0;
    localparam real LaserPeriod = 256.0;
    localparam real PulseWidth = 2.0;
    localparam real HitWidth = 5.0;
    localparam int  Frames = 40;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        enable = 1'b0;
    logic        hit = 1'b0;
    logic        stop = 1'b0;

    logic        arm, cal_mode, cal_start, cal_stop, clear;
    logic [5:0]  dac_code;
    logic [7:0]  q, count;
    logic        ovf, strobe, valid;
    logic [10:0] code, cal_code;
    logic        code_ready, code_bubble, code_overflow, empty_frame, cal_done, cal_timeout;

    kengro_ctrl ctrl (.*);

    kengro_model macro (
        .hit       (hit),
        .stop      (stop),
        .arm       (arm),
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

    int results, empties;

    always @(posedge clk) begin
        if (code_ready === 1'b1)
            results += 1;
        if (empty_frame === 1'b1)
            empties += 1;
    end

    // laser stops from 100 ns after enable, through the search and the conversions
    bit laser = 1'b0;

    initial begin
        wait (laser);
        #100.0;
        while (laser) begin
            stop = 1'b1;
            #(PulseWidth);
            stop = 1'b0;
            #(LaserPeriod - PulseWidth);
        end
    end

    // photon intervals from a fixed linear congruential sequence, 2 to 242 ns
    int unsigned seed = 32'd20250;

    function automatic real next_interval();
        seed = seed * 32'd1664525 + 32'd1013904223;
        return 2.0 + 240.0 * real'(seed >> 8) / real'(1 << 24);
    endfunction

    string dump_path;
    int    wait_periods;

    initial begin
        if (!$value$plusargs("vcd=%s", dump_path))
            $fatal(1, "rtl_activity: no +vcd=FILE");

        #5.0 rst_n = 1'b0;
        #40.0 rst_n = 1'b1;
        repeat (3) @(posedge clk);

        @(negedge clk);
        enable = 1'b1;
        laser = 1'b1;
        wait_periods = 0;
        while (cal_done !== 1'b1 && wait_periods < 60) begin
            @(posedge clk);
            wait_periods += 1;
        end
        if (cal_done !== 1'b1)
            $fatal(1, "rtl_activity: no cal_done 1200 ns after enable");

        // conversions from the first stop after the search has settled
        @(posedge stop);
        @(posedge stop);
        results = 0;
        empties = 0;
        $dumpfile(dump_path);
        $dumpvars(0, ctrl);
        for (int frame = 0; frame < Frames; frame++) begin
            #(LaserPeriod - next_interval()) hit = 1'b1;
            #(HitWidth) hit = 1'b0;
            @(posedge stop);
        end
        #(PulseWidth);
        $dumpflush;

        $display("activity dac_code = %0d", dac_code);
        $display("activity frames = %0d", Frames);
        $display("activity results = %0d", results);
        $display("activity empty_frames = %0d", empties);
        $display("activity window_ns = %0.1f", Frames * LaserPeriod);
        $finish;
    end

    initial begin
        #100000.0;
        $fatal(1, "rtl_activity: still running at 100 us");
    end

endmodule
