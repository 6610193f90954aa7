# Calibration logic: search and latency

This note holds the description that used to head rtl/shutcal_cal.sv.

**Search.** The logic runs a successive-approximation search over the 7-bit offset-binary
trim code. It starts from code 64 and tests one bit at a time from the MSB. For each tentative
code it takes VOTES decisions of the comparator and keeps the bit when most of them are 1.
During calibration dec = 1 means V_trip + shift < 0: the trip point is still below zero, so
the code must rise. cal = 1 and code 64 hold from reset until the search ends. Then cal falls,
the code is frozen and ready rises.

**Latency.** The timing follows the architecture's "Timing" section. A code written at clock
edge w is first judged by the comparator's decision of edge w+1. The output flip-flop captures
that decision at w+2, and the logic registers it at w+3. Votes are registered at w+3 to
w+2+VOTES, and the next code is written at the last of them. A bit therefore takes VOTES+2
cycles: 7 with VOTES = 5, and 49 for the whole search.

**Inputs.** dec is the comparator's flip-flop output and is already synchronous to clk. rst_n
is asynchronous and active low. Its release must meet the flip-flops' recovery time to clk,
and the column's reset is synchronised upstream.
