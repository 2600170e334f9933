`timescale 1ns / 10ps
// The cosimulation shim stops when ngspice backs off to a time more than one
// tick behind the logic's, which a 1 ps tick made fatal after a 1.2 ps back-off.

// d_cosim takes one input and one output vector, in port order, so the
// macro's buses arrive bit by bit and are gathered here.
module channel_logic (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic strobe,
    input  logic valid,
    input  logic ovf,
    input  logic [7:0] q,
    input  logic [7:0] count,
    output logic arm,
    output logic cal_mode,
    output logic cal_start,
    output logic cal_stop,
    output logic clear,
    output logic [5:0] dac_code
);

    logic [10:0] code;
    logic        code_ready;
    logic        code_bubble;
    logic        code_overflow;
    logic        empty_frame;
    logic [10:0] cal_code;
    logic        cal_done;
    logic        cal_timeout;

    kengro_ctrl ctrl (.*);

    always @(posedge clk) begin
        if (code_ready)
            $display("kengro result time_ns=%0.3f code=%0d bubble=%0d overflow=%0d", $realtime, code, code_bubble, code_overflow);
        if (empty_frame)
            $display("kengro empty time_ns=%0.3f", $realtime);
    end

    always @(posedge clk)
        if (ctrl.state == ctrl.CalRead)
            $display("kengro step time_ns=%0.3f dac_code=%0d reading=%0d strobed=%0d kept=%0d",
                     $realtime, dac_code, ctrl.captured_code, ctrl.step_strobed, ctrl.step_fits);

    always @(posedge cal_done)
        $display("kengro calibrated time_ns=%0.3f dac_code=%0d cal_code=%0d timeout=%0d", $realtime, dac_code, cal_code, cal_timeout);

    always @(posedge strobe)
        $display("kengro strobe time_ns=%0.3f valid=%0d ovf=%0d count=%0d q=%b", $realtime, valid, ovf, count, q);

endmodule
