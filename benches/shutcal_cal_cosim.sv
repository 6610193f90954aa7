// shutcal_cal_cosim: bench-only wrapper of shutcal_cal for ngspice's d_cosim
// (Verilator, built by `ngspice vlnggen`). Never synthesised.
//
// One input and one output vector, because vlnggen orders ports as Verilator
// declares them:
//   din  = {code_ovr[6:0], cal_ovr, ovr, rst_n, dec, clk}   (din[0] = clk)
//   dout = {ready, cal, trim[6:0]}                           (dout[0] = trim[0])
// ovr = 1 forces trim = code_ovr and cal = cal_ovr, so that a bench can measure
// the trip point at any code in either mode within the same session (design
// review R6); the calibration logic itself runs on underneath and is unchanged.
`timescale 1ps/1ps
module shutcal_cal_cosim (
    input  logic [11:0] din,
    output logic [8:0]  dout
);
    logic       clk, dec, rst_n, ovr, cal_ovr;
    logic [6:0] code_ovr;
    logic [6:0] trim;
    logic       cal, ready;

    assign {code_ovr, cal_ovr, ovr, rst_n, dec, clk} = din;

    shutcal_cal #(.VOTES(5)) u_cal (
        .clk(clk), .rst_n(rst_n), .dec(dec),
        .trim(trim), .cal(cal), .ready(ready)
    );

    assign dout = ovr ? {ready, cal_ovr, code_ovr} : {ready, cal, trim};
endmodule
