`timescale 1ns / 10ps

module reset_test;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        enable = 1'b0;
    logic        strobe = 1'b0;
    logic        valid = 1'b0;
    logic        ovf = 1'b0;
    logic [7:0]  q = 8'h00;
    logic [7:0]  count = 8'h00;
    logic        arm, cal_mode, cal_start, cal_stop, clear;
    logic [5:0]  dac_code;
    logic [10:0] code, cal_code;
    logic        code_ready, code_bubble, code_overflow, empty_frame, cal_done, cal_timeout;

    kengro_ctrl dut (.*);

    always #10 clk = ~clk;

    wire [42:0] outputs = {arm, cal_mode, cal_start, cal_stop, clear, dac_code, code, code_ready, code_bubble,
                           code_overflow, empty_frame, cal_code, cal_done, cal_timeout};

    function automatic int unknown_bits(input logic [42:0] value);
        int total = 0;
        for (int bit_index = 0; bit_index < 43; bit_index++)
            if ($isunknown(value[bit_index])) total++;
        return total;
    endfunction

    int during, after;

    initial begin
        #5 rst_n = 1'b0;
        #1 during = unknown_bits(outputs);
        #44 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1 after = unknown_bits(outputs);
        $display("unknown_during_reset = %0d", during);
        $display("unknown_after_reset = %0d", after);
        $display("unknown_outputs = %0d", during + after);
        $finish;
    end

endmodule
