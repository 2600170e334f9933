`timescale 1ns / 10ps

module kengro_ctrl #(
    // T = 640 (1 + s/2) - L - 1, s the largest frequency step between adjacent
    // codes and L the reading lost to the start and stop latencies of a
    // calibration run. The reading is whole, so a reading of at most T accepts a
    // ring up to 640 f - L < T + 1, hence the last term. On the drawn core the
    // channel bench gives L = 0.16 at tt (code 14), 0.02 at slow (code 42) and
    // -0.48 at fast (code 4), and the tuning bench s = 1.71 % (fast, 0 C,
    // 1.32 V), so T = 644.3 to 644.9.
    parameter int unsigned Threshold = 645
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        strobe,
    input  logic        valid,
    input  logic        ovf,
    input  logic [7:0]  q,
    input  logic [7:0]  count,
    output logic        arm,
    output logic        cal_mode,
    output logic        cal_start,
    output logic        cal_stop,
    output logic        clear,
    output logic [5:0]  dac_code,
    output logic [10:0] code,
    output logic        code_ready,
    output logic        code_bubble,
    output logic        code_overflow,
    output logic        empty_frame,
    output logic [10:0] cal_code,
    output logic        cal_done,
    output logic        cal_timeout
);

    localparam int CalPeriods = 4;

    typedef enum logic [2:0] {
        Idle,
        CalClear,
        CalTrial,
        CalBias,
        CalCount,
        CalRead,
        Ungate,
        Convert
    } state_t;

    // capture on strobe
    // The last calibration run's toggle reaches the reference domain after the
    // search has ended, so the capture records cal_mode, which is steady around
    // every calibration strobe, and a capture taken in calibration gives no result.
    logic [18:0] captured;
    logic        capture_toggle;

    always_ff @(posedge strobe or negedge rst_n) begin
        if (!rst_n) begin
            captured       <= '0;
            capture_toggle <= 1'b0;
        end else begin
            captured       <= {cal_mode, valid, ovf, count, q};
            capture_toggle <= ~capture_toggle;
        end
    end

    // strobe toggle into the reference domain
    logic [2:0] toggle_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) toggle_sync <= '0;
        else        toggle_sync <= {toggle_sync[1:0], capture_toggle};
    end

    wire new_capture = toggle_sync[2] ^ toggle_sync[1];

    // fine decode
    logic [2:0] fine;
    logic       bubble;

    kengro_decode decode (
        .phases (captured[7:0]),
        .fine   (fine),
        .bubble (bubble)
    );

    wire        captured_cal   = captured[18];
    wire        captured_valid = captured[17];
    wire        captured_ovf   = captured[16];
    wire [10:0] captured_code  = captured_ovf ? 11'h7ff : {captured[15:8], fine};

    // search step result
    // The step reads the capture one period after cal_stop without the
    // synchroniser: the strobe of a calibration run follows cal_stop by at most
    // the dead time (8 ns), so the capture is stable when the clock samples it.
    logic       toggle_at_start;
    wire        step_strobed = capture_toggle != toggle_at_start;
    wire        step_fits    = step_strobed && captured_valid && !captured_ovf
                               && captured_code <= 11'(Threshold);

    // clock gates
    // Only the synchroniser needs every reference edge in a conversion. The
    // sequencing registers hold still in Convert and in a disabled Idle, and the
    // results change only on a new capture or to end a one-period pulse, so each
    // group is clocked through a gate that is open whenever one of its registers
    // can change.
    state_t state;
    wire    sequence_on = enable ? state != Convert : state != Idle;
    wire    result_on   = new_capture || code_ready || empty_frame;
    logic   sequence_clk, result_clk;

`ifdef SYNTHESIS
    sg13g2_lgcp_1 sequence_gate (.CLK(clk), .GATE(sequence_on), .GCLK(sequence_clk));
    sg13g2_lgcp_1 result_gate   (.CLK(clk), .GATE(result_on),   .GCLK(result_clk));
`else
    logic sequence_open, result_open;

    always_latch
        if (!clk) begin
            sequence_open = sequence_on;
            result_open   = result_on;
        end

    assign sequence_clk = clk && sequence_open;
    assign result_clk   = clk && result_open;
`endif

    // sequencing and search
    logic [2:0] periods;
    logic [5:0] trial;

    always_ff @(posedge sequence_clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= Idle;
            periods         <= '0;
            trial           <= '0;
            toggle_at_start <= 1'b0;
            arm             <= 1'b0;
            cal_mode        <= 1'b0;
            cal_start       <= 1'b0;
            cal_stop        <= 1'b0;
            clear           <= 1'b0;
            dac_code        <= '0;
            cal_code        <= '0;
            cal_done        <= 1'b0;
            cal_timeout     <= 1'b0;
        end else begin
            cal_start <= 1'b0;
            cal_stop  <= 1'b0;
            clear     <= 1'b0;

            if (!enable) begin
                state    <= Idle;
                arm      <= 1'b0;
                cal_mode <= 1'b0;
                cal_done <= 1'b0;
            end else begin
                case (state)
                    Idle: begin
                        arm         <= 1'b0;
                        cal_mode    <= 1'b1;
                        cal_done    <= 1'b0;
                        cal_timeout <= 1'b0;
                        state       <= CalClear;
                    end

                    CalClear: begin
                        clear    <= 1'b1;
                        dac_code <= '0;
                        trial    <= 6'b100000;
                        state    <= CalTrial;
                    end

                    CalTrial: begin
                        dac_code <= dac_code | trial;
                        state    <= CalBias;
                    end

                    // one period for the bias, then cal_start on the next edge
                    CalBias: begin
                        cal_start       <= 1'b1;
                        toggle_at_start <= capture_toggle;
                        periods         <= '0;
                        state           <= CalCount;
                    end

                    CalCount: begin
                        periods <= periods + 3'd1;
                        if (periods == 3'(CalPeriods - 1)) begin
                            cal_stop <= 1'b1;
                            state    <= CalRead;
                        end
                    end

                    // keep the trial bit only for a reading of at most the threshold
                    CalRead: begin
                        cal_code <= captured_code;
                        if (!step_strobed)
                            cal_timeout <= 1'b1;
                        if (!step_fits)
                            dac_code <= (dac_code & ~trial) | (trial >> 1);
                        else
                            dac_code <= dac_code | (trial >> 1);
                        trial <= trial >> 1;
                        if (trial[0]) begin
                            cal_mode <= 1'b0;
                            state    <= Ungate;
                        end else begin
                            state <= CalBias;
                        end
                    end

                    Ungate: begin
                        arm      <= 1'b1;
                        cal_done <= 1'b1;
                        state    <= Convert;
                    end

                    Convert: ;

                    default: state <= Idle;
                endcase
            end
        end
    end

    // conversion results
    always_ff @(posedge result_clk or negedge rst_n) begin
        if (!rst_n) begin
            code          <= '0;
            code_ready    <= 1'b0;
            code_bubble   <= 1'b0;
            code_overflow <= 1'b0;
            empty_frame   <= 1'b0;
        end else begin
            code_ready  <= 1'b0;
            empty_frame <= 1'b0;
            if (new_capture && state == Convert && !captured_cal) begin
                if (captured_valid) begin
                    code          <= captured_code;
                    code_bubble   <= bubble;
                    code_overflow <= captured_ovf;
                    code_ready    <= 1'b1;
                end else begin
                    empty_frame <= 1'b1;
                end
            end
        end
    end

endmodule
