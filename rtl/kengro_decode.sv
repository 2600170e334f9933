`timescale 1ns / 10ps

// The true phases 0..3 form a Johnson code, fine code 0 being the state just
// after phase 0 rose. A bubble is any state outside the code or a complement
// that disagrees; the code is then taken from phase 0 and the count of agreeing
// phases, so a single bubble moves it by one LSB at most.
module kengro_decode (
    input  logic [7:0] phases,
    output logic [2:0] fine,
    output logic       bubble
);

    wire [3:0] truth      = phases[3:0];
    wire [3:0] complement = phases[7:4];

    logic [1:0] ones;
    logic       johnson;

    always_comb begin
        ones = 2'(truth[1]) + 2'(truth[2]) + 2'(truth[3]);
        if (truth[0]) fine = {1'b0, ones};
        else          fine = 3'd4 + 3'(2'd3 - ones);

        case (truth)
            4'b0001, 4'b0011, 4'b0111, 4'b1111,
            4'b1110, 4'b1100, 4'b1000, 4'b0000: johnson = 1'b1;
            default:                            johnson = 1'b0;
        endcase

        bubble = !johnson || (complement != ~truth);
    end

endmodule
