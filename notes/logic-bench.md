# The logic bench and the reset test

benches/logic.py is a command bench with no corners. It writes one vector file in
$SIGNOFF_DIR, runs benches/shutcal_cal_tb.sv and benches/shutcal_cal_reset_tb.sv around
rtl/shutcal_cal.sv in Icarus (iverilog -g2012, vvp), and prints failures and
unknown_outputs. Any compile or run error, an unparsed line, a missing summary, fewer
calibrations than planned or a check that ran on fewer calibrations than it applies to
makes the bench exit non-zero.

## Comparator model

The trip point in calibration is raw_mv + T(code) - shift_mv + mode_mv, with
T(code) = sum of w_i (t_i - t_i(64)), each figure from a draw of model/shutcal_model.py.
For every calibration the bench compares it with the model's trip_cal at all 128 codes
(within 1e-9 mV). The decision of a clock edge is 1 when that edge's noise exceeds the
trip point of the code on the trim lines at the edge. It is delivered through a flip-flop
one edge later, so the logic registers it two edges after it was made (architecture,
"Timing"). The vector file gives the noise of 49 decisions. Decision k is made at edge
w + k, where w is the first rising edge after the reset release. Vote j of the bit under
test b (0 for the MSB) is decision 7b + 1 + j. The other 14 decisions are read by no
correct logic. After ready, and during reset, the decisions alternate.

## Calibrations

The calibrations are listed below (seed 20261226, design_params() of the model):

| set | count | offset | noise |
|---|---|---|---|
| zero noise | 200 | model draws | none |
| noise | 200 | model draws | normal, 0.484 steps rms (the slow corner's ratio), on all 49 decisions |
| range ends | 40 | uniform to 3 mV past each end of the trim range | none |
| directed votes | 3 | 0 | forced (+-1 V) |

Every tenth calibration of the first three sets is also reset in the middle of its search,
at edges 1 to 49 in turn. It is then released again and judged as a whole calibration.
The directed sets hold all ten orders of three votes of 1 in five (kept) and of two
(dropped), one order a bit. The decisions just before and after each bit's votes are set
against its first and last vote, so that a vote window one edge early or late changes the
count.

## Checks

Each check is counted once a calibration. The first failure of a check prints a line
naming the calibration and the check. The checks are listed below:

| check | holds |
|---|---|
| code_zero_noise | final code equal to the model's sar() with no noise |
| code_noise | final code equal to the model's sar() on the same vote noise |
| near_ideal | final code within one code of the noiseless one (noise set) |
| vote_count | final code of the directed votes |
| search_codes | the code after every edge before ready: the bits above the bit under test as in the final code, that bit 1, the rest 0 |
| ready_cycle | ready low after edges 1 to 49 from w, high after edge 50 (w counted 1) |
| cal_until_ready | cal high after edges 1 to 49, low with ready at edge 50 |
| frozen_after_ready | code, cal and ready unchanged for 40 edges after ready, the comparator alternating |
| reset_state | code 64, cal 1, ready 0 10 ps after reset is asserted and after two clock edges in reset |
| restart_from_64 | the same, at the mid-search reset |
| known_outputs | no x or z on trim, cal or ready after any edge from w |

The planned cycle of ready is the 50th rising edge after the release. This is the 49 edges
of the search (seven a bit) after edge w, and the figure that the calibrate bench prints
as ready_cycles.

The near_ideal check depends on the noise as well as on the logic. The first cut drew the
noise from design_params: the noise budget (0.4 mV) over the step of the slow_cold range budget
(0.41 mV), a ratio of 0.98. With it the model's own sar() ends more than one code from the
noiseless code in 164 of 20000 draws (0.8%), 10 of 20000 at 0.26 mV, and the bench's draws gave
one such miss (calibration 250, code 82 against 80, three votes of bit 1 above a trip point of
0.64 mV; the logic's code equalled the model's sar() on the same noise).

That pair is not a corner. The noise budget is typical and the step budget is slow_cold's,
and the worst noise-to-step ratio of the five corners is 0.484, at slow (0.260 mV rms over
an average step of 0.537 mV, extracted core, CI run of commit 70ca01c; slow_cold has 0.194
over 0.411, typ 0.226 over 0.632). The noisy set now draws 0.484 steps rms, which is what
"the corner's noise" asks. With it the bench reads 0 failures (`signoff sim
signoff/shutcal.toml logic --corner typ --out build/lead/logic1`, working tree of aafefac
with the bench and the model's first cut). The code_noise check, which holds the logic to
the model's search vote by vote, is the same at either noise.

## Reset test

Two instances share clk and dec. Instance a has rst_n asserted from time zero, and
instance b has rst_n unknown until 1 ns. clk is unknown until 3 ns, then runs. dec stays
unknown through reset and through the first three edges after the release (w to w+2),
which are the edges at which the logic must not use it. It then follows a noiseless
comparator through the flip-flop. Every output bit that is x or z is counted after each of
63 rising edges: three in reset, 50 to ready and ten after. A run with no unknown output
must see ready at edge 50, or else the test is taken as not run.

## Mutations of the logic

These runs were made on copies of the same tree, each with one edit of
rtl/shutcal_cal.sv, by running benches/logic.py in the copy. Every edit was caught. The results are listed below:

| edit | failures | unknown_outputs | checks that failed |
|---|---|---|---|
| vote threshold 2 of 5 (the planted fault) | 132 | 0 | code_noise, near_ideal, search_codes, vote_count |
| vote threshold 4 of 5 | 150 | 0 | code_noise, near_ideal, search_codes, vote_count |
| votes at w+2 to w+6 (design review R5) | 98 | 448 | code_noise, near_ideal, search_codes, vote_count |
| votes at w+4 to w+8, a bit in 8 edges | 1641 | 504 | ready_cycle, cal_until_ready, search_codes, code checks |
| reset code 0 | 1274 | 0 | reset_state, restart_from_64, search_codes, code checks |
| cal kept high at ready | 887 | 0 | cal_until_ready, frozen_after_ready |
| code not frozen at ready | 444 | 0 | frozen_after_ready |
| dec inverted | 1086 | 0 | code checks, search_codes |
| next bit not set | 1034 | 0 | code checks, search_codes |
| vote count not reset | 12 | 448 | code checks, search_codes, known_outputs |
| trim, cal or ready not reset | 1990 to 3311 | 126 to 798 | reset_state, restart_from_64, known_outputs and more |
| bit position or edge count not reset | 2381 | not run | every code and timing check |

The code checks are code_zero_noise, code_noise and vote_count. The table was made with the first
cut's noise (0.4 mV), and its counts include the one
near_ideal miss of the unedited logic wherever the edit leaves calibration 250 as it was.
With the bit position or edge count not reset, the outputs stay known but the search never
ends. The reset test then sees no ready and exits non-zero.
