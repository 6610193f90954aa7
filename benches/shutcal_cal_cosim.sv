// ----------------------------------------------------------------------------
// shutcal_cal_cosim: d_cosim wrapper of the calibration logic, benches only
// ----------------------------------------------------------------------------
// One input and one output vector, because vlnggen orders ports as Verilator
// declares them. ovr = 1 forces the code and cal, so that a session can measure
// any code in either mode; the logic runs on underneath, unchanged.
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
