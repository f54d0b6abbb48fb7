// sar_cal with one input and one output vector for d_cosim

module sar_cal_cosim (
    input  logic [2:0] in_vec,
    output logic [8:0] out_vec
);

    sar_cal core (
        .clk(in_vec[2]),
        .rst_n(in_vec[1]),
        .comp(in_vec[0]),
        .cal(out_vec[6]),
        .code(out_vec[5:0]),
        .round(out_vec[7]),
        .done(out_vec[8])
    );

endmodule
