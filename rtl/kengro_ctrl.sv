`timescale 1ns / 1ps

module kengro_ctrl (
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
    localparam int ReadLimit = 7;

    typedef enum logic [2:0] {
        Idle,
        CalClear,
        CalSettle,
        CalCount,
        CalRead,
        Ungate,
        Convert
    } state_t;

    // capture on strobe
    logic [17:0] captured;
    logic        capture_toggle;

    always_ff @(posedge strobe or negedge rst_n) begin
        if (!rst_n) begin
            captured       <= '0;
            capture_toggle <= 1'b0;
        end else begin
            captured       <= {valid, ovf, count, q};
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

    wire        captured_valid = captured[17];
    wire        captured_ovf   = captured[16];
    wire [10:0] captured_code  = captured_ovf ? 11'h7ff : {captured[15:8], fine};

    // sequencing
    state_t     state;
    logic [2:0] periods;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= Idle;
            periods     <= '0;
            arm         <= 1'b0;
            cal_mode    <= 1'b0;
            cal_start   <= 1'b0;
            cal_stop    <= 1'b0;
            clear       <= 1'b0;
            cal_code    <= '0;
            cal_done    <= 1'b0;
            cal_timeout <= 1'b0;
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
                        clear <= 1'b1;
                        state <= CalSettle;
                    end

                    CalSettle: begin
                        cal_start <= 1'b1;
                        periods   <= '0;
                        state     <= CalCount;
                    end

                    CalCount: begin
                        periods <= periods + 3'd1;
                        if (periods == 3'(CalPeriods - 1)) begin
                            cal_stop <= 1'b1;
                            periods  <= '0;
                            state    <= CalRead;
                        end
                    end

                    CalRead: begin
                        periods <= periods + 3'd1;
                        if (new_capture && captured_valid) begin
                            cal_code <= captured_code;
                            cal_mode <= 1'b0;
                            state    <= Ungate;
                        end else if (periods == 3'(ReadLimit)) begin
                            cal_timeout <= 1'b1;
                            cal_mode    <= 1'b0;
                            state       <= Ungate;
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
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code          <= '0;
            code_ready    <= 1'b0;
            code_bubble   <= 1'b0;
            code_overflow <= 1'b0;
            empty_frame   <= 1'b0;
        end else begin
            code_ready  <= 1'b0;
            empty_frame <= 1'b0;
            if (new_capture && state == Convert) begin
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
