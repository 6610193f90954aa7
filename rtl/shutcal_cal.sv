// ----------------------------------------------------------------------------
// shutcal_cal: power-up offset calibration of the comparator
// ----------------------------------------------------------------------------
// In calibration dec = 1 means the trip point is still below zero, so the bit
// is kept. The first decision on a new code reaches the logic three edges after
// the write, so a bit takes VOTES+2 cycles (notes/cal-logic-timing.md). The
// release of rst_n must meet the flip-flops' recovery time to clk.
module shutcal_cal #(
    parameter int VOTES = 5                  // odd: a strict majority exists
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,                  // comparator decision (flip-flop Q)
    output logic [6:0] trim,                 // trim code t6..t0
    output logic       cal,                  // 1: inputs shorted to vcmp/vcmn, -1/2 step
    output logic       ready                 // 1: search done, code frozen
);
    localparam int AGE_W = $clog2(VOTES + 3);
    localparam int CNT_W = $clog2(VOTES + 1);
    localparam int MAJ   = (VOTES + 1) / 2;  // votes of 1 that keep the bit

    logic [2:0]       bitpos;                // bit under test, 6 .. 0
    logic [AGE_W-1:0] age;                   // edges since the code was written
    logic [CNT_W-1:0] ones;                  // votes of 1 so far for this bit
    logic [CNT_W-1:0] total;                 // with the vote registered now
    logic             keep;                  // majority of 1: keep the bit

    assign total = ones + CNT_W'(dec);
    assign keep  = (total >= CNT_W'(MAJ));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim   <= 7'd64;
            cal    <= 1'b1;
            ready  <= 1'b0;
            bitpos <= 3'd6;
            age    <= '0;
            ones   <= '0;
        end else if (!ready) begin
            if (age == AGE_W'(VOTES + 2)) begin
                // last vote of this bit: decide it and write the next code
                ones <= '0;
                age  <= AGE_W'(1);
                trim[bitpos] <= keep;
                if (bitpos == 3'd0) begin
                    cal   <= 1'b0;
                    ready <= 1'b1;
                end else begin
                    trim[bitpos - 3'd1] <= 1'b1;
                    bitpos <= bitpos - 3'd1;
                end
            end else begin
                // edge w (age 0, the write of code 64 after reset) and the
                // votes at w+3 .. w+VOTES+1
                if (age >= AGE_W'(3)) ones <= total;
                age <= age + AGE_W'(1);
            end
        end
    end
endmodule
