`timescale 1ns / 1fs

// +params=FILE for the model, then one of
//   +mode=search                      the logic's search, steps printed
//   +mode=reading +code=N             one calibration run at a fixed code
//   +mode=density +photons=FILE       the search, then one photon a frame
module kengro_model_tb;

    localparam real ClockPeriod = 20.0;
    localparam real LaserPeriod = 256.0;
    localparam real CalWindow = 80.0;
    localparam real HitWidth = 2.0;
    localparam real StopWidth = 4.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        enable = 1'b0;
    logic        hit = 1'b0;
    logic        stop = 1'b0;
    logic        strobe;
    logic        valid;
    logic        ovf;
    logic [7:0]  q;
    logic [7:0]  count;
    logic        arm;
    logic        cal_mode;
    logic        cal_start;
    logic        cal_stop;
    logic        clear;
    logic [5:0]  dac_code;
    logic [10:0] code;
    logic        code_ready;
    logic        code_bubble;
    logic        code_overflow;
    logic        empty_frame;
    logic [10:0] cal_code;
    logic        cal_done;
    logic        cal_timeout;

    // pins of the macro, from the logic or from the fixed-code run
    logic        direct = 1'b0;
    logic        direct_cal_mode = 1'b0;
    logic        direct_cal_start = 1'b0;
    logic        direct_cal_stop = 1'b0;
    logic        direct_clear = 1'b0;
    logic [5:0]  direct_code = '0;

    wire       pin_cal_mode  = direct ? direct_cal_mode : cal_mode;
    wire       pin_cal_start = direct ? direct_cal_start : cal_start;
    wire       pin_cal_stop  = direct ? direct_cal_stop : cal_stop;
    wire       pin_clear     = direct ? direct_clear : clear;
    wire [5:0] pin_code      = direct ? direct_code : dac_code;
    wire       pin_arm       = direct ? 1'b0 : arm;

    kengro_model macro (
        .hit       (hit),
        .stop      (stop),
        .arm       (pin_arm),
        .cal_mode  (pin_cal_mode),
        .cal_start (pin_cal_start),
        .cal_stop  (pin_cal_stop),
        .clear     (pin_clear),
        .code      (pin_code),
        .q         (q),
        .count     (count),
        .ovf       (ovf),
        .strobe    (strobe),
        .valid     (valid)
    );

    kengro_ctrl ctrl (.*);

    always #(ClockPeriod / 2) clk = ~clk;

    // search steps and results
    always @(posedge clk)
        if (!direct && ctrl.state == ctrl.CalRead)
            $display("kengro step time_ns=%0.3f dac_code=%0d reading=%0d strobed=%0d kept=%0d",
                     $realtime, dac_code, ctrl.captured_code, ctrl.step_strobed, ctrl.step_fits);

    always @(posedge cal_done)
        $display("kengro calibrated time_ns=%0.3f dac_code=%0d cal_code=%0d timeout=%0d",
                 $realtime, dac_code, cal_code, cal_timeout);

    int histogram [2048];
    int results = 0;
    int empties = 0;
    int bubbles = 0;
    int overflows = 0;

    always @(posedge clk) begin
        if (code_ready) begin
            histogram[code] += 1;
            results += 1;
            bubbles += code_bubble;
            overflows += code_overflow;
        end
        if (empty_frame)
            empties += 1;
    end

    // fine decode of the fixed-code run
    logic [2:0] fine;
    logic       bubble;

    kengro_decode decode (
        .phases (q),
        .fine   (fine),
        .bubble (bubble)
    );

    task automatic laser_until_calibrated(input real phase);
        #(phase);
        while (!cal_done) begin
            stop = 1'b1;
            #(StopWidth);
            stop = 1'b0;
            #(LaserPeriod - StopWidth);
        end
    endtask

    // the reset is a falling edge, because the logic's flip-flops reset on it
    task automatic reset();
        #(0.5);
        rst_n = 1'b0;
        #(1.0);
        rst_n = 1'b1;
    endtask

    task automatic search();
        reset();
        #(8.5);
        enable = 1'b1;
        fork
            laser_until_calibrated(130.4);
        join_none
        wait (cal_done);
    endtask

    task automatic fixed_reading(input int fixed);
        direct = 1'b1;
        direct_code = 6'(fixed);
        direct_cal_mode = 1'b1;
        @(posedge clk);
        direct_clear = 1'b1;
        @(posedge clk);
        direct_clear = 1'b0;
        @(posedge clk);
        @(posedge clk);
        direct_cal_start = 1'b1;
        @(posedge clk);
        direct_cal_start = 1'b0;
        repeat (3) @(posedge clk);
        direct_cal_stop = 1'b1;
        fork
            begin
                @(posedge strobe);
                #(0.1);
                $display("kengro reading code=%0d reading=%0d valid=%0d ovf=%0d bubble=%0d",
                         fixed, ovf ? 2047 : {count, fine}, valid, ovf, bubble);
            end
            begin
                #(ClockPeriod * 2);
                $fatal(1, "kengro_model_tb: no strobe within two periods of cal_stop");
            end
        join_any
        @(posedge clk);
        direct_cal_stop = 1'b0;
    endtask

    // one photon a frame, a stop at the end of every frame
    task automatic density(input string path, input real frame);
        int   file;
        int   frames;
        real  offset;
        real  start;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "kengro_model_tb: cannot open %s", path);
        @(posedge clk);
        #(7.3);
        stop = 1'b1;
        stop <= #(StopWidth) 1'b0;
        start = $realtime;
        frames = 0;
        while ($fscanf(file, "%f\n", offset) == 1) begin
            if (offset < 0.0 || offset >= frame)
                $fatal(1, "kengro_model_tb: photon offset %f outside the frame", offset);
            if (start + offset < $realtime)
                $fatal(1, "kengro_model_tb: photon offset %f already passed", offset);
            #(start + offset - $realtime);
            hit = 1'b1;
            if (frame - offset > 2 * HitWidth) #(HitWidth);
            else #((frame - offset) / 2);
            hit = 1'b0;
            #(start + frame - $realtime);
            stop = 1'b1;
            stop <= #(StopWidth) 1'b0;
            start = start + frame;
            frames += 1;
        end
        if (!$feof(file))
            $fatal(1, "kengro_model_tb: unreadable photon offset after frame %0d", frames);
        $fclose(file);
        repeat (20) @(posedge clk);
        for (int c = 0; c < 2048; c++)
            if (histogram[c] > 0)
                $display("kengro histogram code=%0d hits=%0d", c, histogram[c]);
        $display("kengro density frames=%0d results=%0d empty=%0d bubbles=%0d overflows=%0d",
                 frames, results, empties, bubbles, overflows);
    endtask

    initial begin
        string mode;
        string path;
        int    fixed;
        real   frame;

        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "kengro_model_tb: no +mode=");
        if (mode == "search") begin
            search();
            repeat (2) @(posedge clk);
        end else if (mode == "reading") begin
            if (!$value$plusargs("code=%d", fixed) || fixed < 0 || fixed > 63)
                $fatal(1, "kengro_model_tb: +code=N from 0 to 63 needed");
            reset();
            fixed_reading(fixed);
        end else if (mode == "density") begin
            if (!$value$plusargs("photons=%s", path))
                $fatal(1, "kengro_model_tb: no +photons=FILE");
            if (!$value$plusargs("frame=%f", frame) || frame <= LaserPeriod)
                $fatal(1, "kengro_model_tb: +frame=NS above %f needed", LaserPeriod);
            search();
            repeat (3) @(posedge clk);
            density(path, frame);
        end else begin
            $fatal(1, "kengro_model_tb: unknown mode %s", mode);
        end
        $display("kengro done");
        $finish;
    end

endmodule
