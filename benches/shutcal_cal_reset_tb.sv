// ----------------------------------------------------------------------------
// shutcal_cal_reset_tb: unknown outputs from unknown inputs through reset
// ----------------------------------------------------------------------------
`timescale 1ps/1ps
module shutcal_cal_reset_tb;
    localparam int  VOTES    = 5;
    localparam int  BITS     = 7;
    localparam int  CYCLE    = VOTES + 2;
    localparam int  READY_N  = BITS * CYCLE + 1;    // edge that raises ready (w = 1)
    localparam int  RESET_N  = 3;                   // clock edges in reset
    localparam int  AFTER_N  = 10;                  // edges counted after ready
    localparam int  EDGES    = RESET_N + READY_N + AFTER_N;
    localparam time TPER     = 4000;
    localparam time TSTART   = 3000;                // clk unknown until here
    localparam time TSET     = 100;
    localparam real OFFSET   = -5.3;                // mV at code 64
    localparam real STEP     = 0.375;               // mV a code

    // ---- inputs, unknown at time zero -------------------------------------
    // Instance a has rst_n asserted from time zero, instance b only from
    // 1 ns. dec stays unknown through reset and the first three edges after
    // release, the edges at which the logic must not use it.
    logic clk;
    logic rst_n_a;
    logic rst_n_b;
    logic dec;
    logic dec_known = 1'b0;

    initial begin
        rst_n_a = 1'b0;
        #1000 rst_n_b = 1'b0;
    end

    initial begin
        #(TSTART) clk = 1'b0;
        forever #(TPER / 2) clk = ~clk;
    end

    // ---- devices under test -----------------------------------------------
    logic [6:0] trim_a, trim_b;
    logic       cal_a, cal_b, ready_a, ready_b;

    shutcal_cal #(.VOTES(VOTES)) dut_a (
        .clk(clk), .rst_n(rst_n_a), .dec(dec),
        .trim(trim_a), .cal(cal_a), .ready(ready_a)
    );
    shutcal_cal #(.VOTES(VOTES)) dut_b (
        .clk(clk), .rst_n(rst_n_b), .dec(dec),
        .trim(trim_b), .cal(cal_b), .ready(ready_b)
    );

    // ---- comparator model -------------------------------------------------
    // Noiseless, judging instance a's code; the decision of an edge reaches
    // dec through the output flip-flop one edge later.
    logic decision, captured;

    always @(posedge clk) begin
        if (^{trim_a, cal_a} === 1'bx)
            decision <= 1'bx;
        else
            decision <= (0.0 > OFFSET + STEP * (real'(trim_a) - 64.0) - (cal_a ? STEP / 2 : 0.0));
        captured <= decision;
    end

    assign dec = dec_known ? captured : 1'bx;

    // ---- count ------------------------------------------------------------
    function automatic int unknown_bits(input logic [8:0] v);
        int n = 0;
        for (int i = 0; i < 9; i++)
            if (v[i] !== 1'b0 && v[i] !== 1'b1) n = n + 1;
        return n;
    endfunction

    int unknown_a = 0, unknown_b = 0;
    int ready_edge_a = 0, ready_edge_b = 0;

    initial begin
        for (int e = 1; e <= EDGES; e++) begin
            @(posedge clk);
            #(TSET);
            unknown_a = unknown_a + unknown_bits({trim_a, cal_a, ready_a});
            unknown_b = unknown_b + unknown_bits({trim_b, cal_b, ready_b});
            if (ready_a === 1'b1 && ready_edge_a == 0) ready_edge_a = e - RESET_N;
            if (ready_b === 1'b1 && ready_edge_b == 0) ready_edge_b = e - RESET_N;
            if (e == RESET_N + 3) dec_known = 1'b1;
            if (e == RESET_N) begin
                #(TPER / 2 - TSET + TPER / 4);
                rst_n_a = 1'b1;
                rst_n_b = 1'b1;
            end
        end
        $display("instance a edges %0d unknown %0d ready %0d", EDGES, unknown_a, ready_edge_a);
        $display("instance b edges %0d unknown %0d ready %0d", EDGES, unknown_b, ready_edge_b);
        $display("summary edges %0d unknown %0d", 2 * EDGES, unknown_a + unknown_b);
        $finish(0);
    end
endmodule
