// ----------------------------------------------------------------------------
// shutcal_cal_tb: self-checking bench of the calibration logic
// ----------------------------------------------------------------------------
`timescale 1ps/1ps
module shutcal_cal_tb;
    localparam int  VOTES   = 5;
    localparam int  BITS    = 7;
    localparam int  CYCLE   = VOTES + 2;
    localparam int  DECS    = BITS * CYCLE;         // decisions given by the vectors
    localparam int  READY_N = DECS + 1;             // edge that raises ready (w = 1)
    localparam int  CHECKS  = 11;
    localparam time TPER    = 4000;
    localparam time TSET    = 100;                  // outputs read after an edge
    localparam time TLOW    = 1000;                 // resets act in the low phase
    localparam real FORCE   = 1.0e3;                // mV, a decision beyond any trip point

    // ---- checks -----------------------------------------------------------
    localparam int CODE_ZERO   = 0;
    localparam int CODE_NOISE  = 1;
    localparam int NEAR_IDEAL  = 2;
    localparam int VOTE_COUNT  = 3;
    localparam int SEARCH      = 4;
    localparam int READY_CYCLE = 5;
    localparam int CAL_READY   = 6;
    localparam int FROZEN      = 7;
    localparam int RESET_STATE = 8;
    localparam int RESTART     = 9;
    localparam int KNOWN       = 10;

    function automatic string check_name(input int check);
        case (check)
            CODE_ZERO:   return "code_zero_noise";
            CODE_NOISE:  return "code_noise";
            NEAR_IDEAL:  return "near_ideal";
            VOTE_COUNT:  return "vote_count";
            SEARCH:      return "search_codes";
            READY_CYCLE: return "ready_cycle";
            CAL_READY:   return "cal_until_ready";
            FROZEN:      return "frozen_after_ready";
            RESET_STATE: return "reset_state";
            RESTART:     return "restart_from_64";
            KNOWN:       return "known_outputs";
            default:     return "unknown_check";
        endcase
    endfunction

    // ---- device under test ------------------------------------------------
    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       dec   = 1'b0;
    logic [6:0] trim;
    logic       cal, ready;

    shutcal_cal #(.VOTES(VOTES)) dut (
        .clk(clk), .rst_n(rst_n), .dec(dec),
        .trim(trim), .cal(cal), .ready(ready)
    );

    always #(TPER / 2) clk = ~clk;

    // ---- one calibration's vectors ----------------------------------------
    int  index, kind, ideal, target, reset_edge;
    real offset_mv, half_mv, mode_mv;
    real weight_mv [0:BITS-1];
    real noise_mv  [0:DECS-1];

    // ---- comparator model -------------------------------------------------
    // Trip point in calibration: offset at code 64, the bit weights away from
    // it, then the mode term and the -1/2 step. The decision of an edge judges
    // the code on the trim lines at that edge (the logic writes after it),
    // and reaches dec through the output flip-flop one edge later.
    logic released = 1'b0;
    int   edge_n   = 0;                             // edges since release
    int   edges    = 0;                             // all edges
    logic decision = 1'b0;

    function automatic real trip_mv(input logic [6:0] code);
        real t;
        t = offset_mv;
        for (int i = 0; i < BITS; i++)
            t = t + weight_mv[i] * ((code[i] ? 1.0 : 0.0) - (i == BITS - 1 ? 1.0 : 0.0));
        t = t + mode_mv;
        t = t - half_mv;
        return t;
    endfunction

    always @(posedge clk) begin
        real n;
        edges = edges + 1;
        if (released) edge_n = edge_n + 1;
        // Decisions outside the vectors alternate, so that a frozen code is
        // tested against a comparator that keeps deciding.
        if (released && edge_n >= 1 && edge_n <= DECS) n = noise_mv[edge_n - 1];
        else n = edges[0] ? FORCE : -FORCE;
        if (^{trim, cal} === 1'bx) decision <= 1'bx;
        else if (cal)              decision <= (n > trip_mv(trim));
        else                       decision <= (n > 0.0);
        dec <= decision;
    end

    // ---- failure bookkeeping ----------------------------------------------
    int failures = 0;
    int checks   = 0;
    int checked  [0:CHECKS-1];
    bit ran      [0:CHECKS-1];
    bit failed   [0:CHECKS-1];

    task automatic begin_calibration();
        for (int i = 0; i < CHECKS; i++) begin
            ran[i]    = 1'b0;
            failed[i] = 1'b0;
        end
    endtask

    task automatic end_calibration();
        for (int i = 0; i < CHECKS; i++)
            if (ran[i]) begin
                checked[i] = checked[i] + 1;
                checks     = checks + 1;
            end
    endtask

    // one failure a check and calibration, printed once
    task automatic judge(input int check, input bit ok, input string detail);
        ran[check] = 1'b1;
        if (!ok && !failed[check]) begin
            failed[check] = 1'b1;
            failures      = failures + 1;
            $display("FAIL calibration %0d check %s: %s", index, check_name(check), detail);
        end
    endtask

    // ---- expected codes ---------------------------------------------------
    // During the search the bits above the one under test are those of the
    // final code, the bit under test is 1 and the rest are 0.
    function automatic logic [6:0] search_code(input int n, input logic [6:0] final_code);
        int   b;
        logic [6:0] above;
        if (n < 1) return 7'd64;
        b     = BITS - 1 - (n - 1) / CYCLE;
        above = final_code & ~((7'd1 << (b + 1)) - 7'd1);
        return above | (7'd1 << b);
    endfunction

    function automatic string state(input int n);
        return $sformatf("edge %0d trim %0d cal %b ready %b", n, trim, cal, ready);
    endfunction

    // ---- sequence steps ---------------------------------------------------
    task automatic assert_reset(input int check, input int n);
        @(negedge clk);
        #(TLOW);
        rst_n    = 1'b0;
        released = 1'b0;
        #10;
        judge(check, trim === 7'd64 && cal === 1'b1 && ready === 1'b0,
              $sformatf("at the reset after %s", state(n)));
        repeat (2) begin
            @(posedge clk);
            #(TSET);
            judge(check, trim === 7'd64 && cal === 1'b1 && ready === 1'b0,
                  $sformatf("clocked in reset: %s", state(n)));
        end
    endtask

    task automatic release_reset();
        @(negedge clk);
        #(TLOW);
        edge_n   = 0;
        released = 1'b1;
        rst_n    = 1'b1;
    endtask

    // edges 1 .. last after release, every output checked after each edge
    task automatic run_edges(input int last, input int code_check);
        logic [6:0] final_code;
        for (int n = 1; n <= last; n++) begin
            @(posedge clk);
            #(TSET);
            judge(KNOWN, ^{trim, cal, ready} !== 1'bx, state(n));
            if (n < READY_N) begin
                judge(SEARCH, trim === search_code(n, target[6:0]),
                      $sformatf("%s, expected trim %0d", state(n), search_code(n, target[6:0])));
                judge(READY_CYCLE, ready === 1'b0, $sformatf("early ready: %s", state(n)));
                judge(CAL_READY, cal === 1'b1, state(n));
            end else if (n == READY_N) begin
                final_code = trim;
                judge(READY_CYCLE, ready === 1'b1,
                      $sformatf("no ready at edge %0d: %s", READY_N, state(n)));
                judge(CAL_READY, cal === 1'b0, state(n));
                judge(code_check, trim === target[6:0],
                      $sformatf("code %0d, expected %0d (ideal %0d)", trim, target, ideal));
                if (code_check == CODE_NOISE)
                    judge(NEAR_IDEAL, ^trim !== 1'bx
                          && trim <= ideal + 1 && trim + 1 >= ideal,
                          $sformatf("code %0d, ideal %0d", trim, ideal));
                $display("result %0d code %0d", index, trim);
            end else begin
                judge(FROZEN, trim === final_code && cal === 1'b0 && ready === 1'b1,
                      $sformatf("%s, frozen code %0d", state(n), final_code));
            end
        end
    endtask

    // ---- vectors ----------------------------------------------------------
    int  fd, calibrations, hold;
    bit  bad_vectors = 1'b0;

    task automatic read_record(input int c);
        int r;
        r = $fscanf(fd, "%d %d %d %d %d", index, kind, ideal, target, reset_edge);
        if (r != 5 || index != c) bad_vectors = 1'b1;
        r = $fscanf(fd, "%f %f %f", offset_mv, half_mv, mode_mv);
        if (r != 3) bad_vectors = 1'b1;
        for (int i = 0; i < BITS; i++) begin
            r = $fscanf(fd, "%f", weight_mv[i]);
            if (r != 1) bad_vectors = 1'b1;
        end
        for (int i = 0; i < DECS; i++) begin
            r = $fscanf(fd, "%f", noise_mv[i]);
            if (r != 1) bad_vectors = 1'b1;
        end
        if (kind < 0 || kind > 2 || target < 0 || target > 127 || ideal < 0 || ideal > 127
            || reset_edge < 0 || reset_edge >= READY_N) bad_vectors = 1'b1;
    endtask

    // ---- main sequence ----------------------------------------------------
    initial begin
        string path, tail;
        int    r;

        for (int i = 0; i < CHECKS; i++) checked[i] = 0;
        if (!$value$plusargs("vectors=%s", path)) begin
            $display("ERROR no +vectors=FILE");
            $finish(0);
        end
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("ERROR cannot open %s", path);
            $finish(0);
        end
        r = $fscanf(fd, "%d %d", calibrations, hold);
        if (r != 2 || calibrations < 1 || hold < 1) begin
            $display("ERROR garbled vector header");
            $finish(0);
        end

        for (int c = 0; c < calibrations; c++) begin
            read_record(c);
            if (bad_vectors) begin
                $display("ERROR garbled vector record %0d", c);
                $finish(0);
            end
            begin_calibration();
            assert_reset(RESET_STATE, 0);

            // mid-search reset, then the whole calibration again
            if (reset_edge > 0) begin
                release_reset();
                run_edges(reset_edge, CODE_ZERO);
                assert_reset(RESTART, reset_edge);
            end

            release_reset();
            run_edges(READY_N + hold, kind == 0 ? CODE_ZERO : kind == 1 ? CODE_NOISE : VOTE_COUNT);
            end_calibration();
        end

        r = $fscanf(fd, "%s", tail);
        if (r != 1 || tail != "end") begin
            $display("ERROR vectors do not end after %0d records", calibrations);
            $finish(0);
        end
        for (int i = 0; i < CHECKS; i++)
            $display("checked %s %0d", check_name(i), checked[i]);
        $display("summary calibrations %0d checks %0d failures %0d", calibrations, checks, failures);
        $finish(0);
    end
endmodule
