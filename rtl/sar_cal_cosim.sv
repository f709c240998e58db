// sar_cal with one input and one output vector for d_cosim
//
// The Verilator shim of d_cosim gives the first node of each port list to the vector's
// MSB, so the bits are packed from the MSB down. An instance must list its nodes exactly
// in this order:
//
//   a_search [clk rst_n cmp ovr_en ovr0 ovr1 ovr2 ovr3 ovr4 ovr5]
//   + [code0 code1 code2 code3 code4 code5 done run drive flip hold latch park] search_model
//   .model search_model d_cosim(simulation="build/sar_cal_cosim.so" delay=10p)
//
// where ovrN and codeN are bit N of ovr_code and code.
module sar_cal_cosim (
    input  logic [9:0]  din,
    output logic [12:0] dout
);

    logic [5:0] code;

    sar_cal #(
        .WAIT  (35),
        .SETTLE(2)
    ) search (
        .clk     (din[9]),
        .rst_n   (din[8]),
        .cmp     (din[7]),
        .ovr_en  (din[6]),
        .ovr_code({din[0], din[1], din[2], din[3], din[4], din[5]}),
        .code    (code),
        .done    (dout[6]),
        .run     (dout[5]),
        .drive   (dout[4]),
        .flip    (dout[3]),
        .hold    (dout[2]),
        .latch   (dout[1]),
        .park    (dout[0])
    );

    assign dout[12:7] = {code[0], code[1], code[2], code[3], code[4], code[5]};

endmodule
