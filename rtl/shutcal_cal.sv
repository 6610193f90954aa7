// shutcal_cal: power-up offset calibration of the shutcal comparator.
//
// A successive-approximation search over the 7-bit offset-binary trim code,
// from code 64, one bit at a time from the MSB. For each tentative code the
// logic takes VOTES decisions of the comparator and keeps the bit when most of
// them are 1 (during calibration dec = 1 means V_trip + shift < 0: the trip point
// is still below zero, so the code must rise). cal = 1 and code 64 hold from
// reset until the search ends; then cal falls, the code is frozen and ready rises.
//
// Latency (architecture "Timing"): a code written at clock edge w is first
// judged by the comparator's decision of edge w+1, which the output flip-flop
// captures at w+2 and this logic registers at w+3. Votes are registered at
// w+3 .. w+2+VOTES and the next code is written at the last of them, so a bit
// takes VOTES+2 cycles: 7 with VOTES = 5, 49 for the search.
//
// dec is the comparator's flip-flop output, already synchronous to clk.
// rst_n is asynchronous, active low; its release must meet the flip-flops'
// recovery time to clk (the column's reset is synchronised upstream).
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
