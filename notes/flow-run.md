# Logic flow run

The flow bench (flow/flow.py) runs the stock OpenROAD flow scripts on rtl/shutcal_cal.sv for
ihp-sg13g2 with sg13g2_stdcell, from synthesis to the final report, with NUM_CORES = 2. It was run
three times on 2026-12-26 on the working tree of commit aafefac with the flow files added, by

    signoff sim signoff/shutcal.toml flow --corner typ --out build/flow_h/run -j 1

one of them with `--out build/flow_h/run2` and an empty HOME. The runs took 58.2 s, 58.7 s and
54.1 s of wall time, with one core busy on average. The flow's own step times add up to 23 s, of
which detailed routing takes 13 s. The rest is the start-up of each step's tool.

## Figures

The three runs gave the same figures and the same databases at every step. The figures below are from the
routed layout with OpenRCX parasitics, slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty in one
session, 5% derate early and late.

| figure | value | where |
|---|---|---|
| setup_slack_ns | 1.4062 ns | slow, trim[3] register to its output port |
| hold_slack_ns | 0.1112 ns | fast, trim[4] register to its output port |
| route_violations | 0 | detailed-route DRC markers and antenna nets |

The detailed router went from 51 markers after its first pass to none after its fourth.
check_antennas found no net and no pin in violation, and check_setup on the routed design reports
nothing unconstrained.

## Routed logic

Synthesis gives 94 cells (1600 um²), of which 18 are sg13g2_dfrbpq_1 flip-flops. These are trim (7),
cal, ready, the bit position (3), the edge counter (3) and the vote count (3). After placement and
the clock tree, the block holds 113 cells and 905 fill cells. The design area is 1756 um² at 36%
utilisation, in a 108 um square die whose margin carries the kit's power ring.

The clock tree has a root and four leaf sg13g2_buf_4 in two levels, plus two inverters as dummy loads.
The clock latency at the registers is 0.13 ns at the fast corner and up to 0.35 ns at the slow one,
and the setup skew at the slow corner is 0.04 ns. Eleven sg13g2_buf_1 buffer the ports, and three more
split the fanout of rst_n (18 flip-flops) and of one trim register. The largest fanout, 8 at
bitpos[0], stands at the Liberty limit.

The worst register-to-register paths have 1.99 ns of setup slack (slow) and 0.13 ns of hold slack
(fast, cal to itself). The reset's recovery slack is 1.95 ns (slow) and its removal slack 0.19 ns
(fast). The port paths bind because the SDC leaves half of the period to the trim buffers and
switches beyond the outputs.
