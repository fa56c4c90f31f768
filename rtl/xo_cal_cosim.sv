`timescale 1ns / 1ps

// vlnggen reorders separate ports, so d_cosim sees one vector each way
module xo_cal_cosim (
    input  logic [2:0] in_bits,
    output logic [9:0] out_bits
);

    logic [4:0] code;
    logic det_en, locked, fail, amp_ok_out, clk_en;

    xo_cal calibration (
        .clk(in_bits[0]),
        .rst_n(in_bits[1]),
        .amp_ok(in_bits[2]),
        .code(code),
        .det_en(det_en),
        .locked(locked),
        .fail(fail),
        .amp_ok_out(amp_ok_out),
        .clk_en(clk_en)
    );

    assign out_bits = {clk_en, amp_ok_out, fail, locked, det_en, code};

endmodule
