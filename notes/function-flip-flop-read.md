# The function judge read the flip-flop too early

**Failure.** `signoff sim signoff/shutcal.toml lowvdd --corner typ` (0.95 V, extracted core),
after the decks with XSPICE devices moved to xtrtol=7 (notes/ci-time.md): code 64, ready after
50 cycles, and 7 wrong decisions out of 16. Every +10 mV decision was right at q; the seven
flagged ones were the flip-flop's Q, read 0.5 ns after the edge that captured it.

**Cause.** At 0.95 V the output flip-flop (sg13g2_dfrbp_1, the bench's load) takes about 0.5 ns
from its clock edge to 90 % of the rail on a rising Q: 0.854 V at 0.5 ns against the 0.855 V
that the judge asks for. The judge's read time was a timing check of a bench part, not of the
IP, and it sat on the flip-flop's edge, so a few picoseconds of simulator step moved a right
capture to wrong.

**Fix.** benches/shutcal_meas.py reads Q half a cycle after the capturing edge, where it holds
the captured value until the next edge. The same wave then gives 0 wrong decisions. pytest
cases: a flip-flop whose Q settles 0.6 ns after the edge is no wrong decision, and one that
captures the complement counts every decision wrong.
