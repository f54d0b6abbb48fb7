// palisade_ctrl with one input and one output vector for d_cosim

module palisade_ctrl_cosim (
    input  logic [16:0] in_vec,
    output logic [17:0] out_vec
);

    palisade_ctrl core (
        .clk(in_vec[16]),
        .rst_n(in_vec[15]),
        .comp(in_vec[14]),
        .enable(in_vec[13]),
        .recal(in_vec[12]),
        .blank(in_vec[11]),
        .trim_load(in_vec[10]),
        .hyst(in_vec[9:8]),
        .filter(in_vec[7:6]),
        .trim_in(in_vec[5:0]),
        .power(out_vec[17]),
        .done(out_vec[16]),
        .ready(out_vec[15]),
        .flag(out_vec[14]),
        .round(out_vec[13]),
        .cal(out_vec[12]),
        .code(out_vec[11:6]),
        .trim_code(out_vec[5:0])
    );

endmodule
