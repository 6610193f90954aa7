# Trip-point bisection depended on the SR latch's starting state

Symptom: bisecting the trip point of one decision per transient gave steps between
adjacent trim codes that changed by up to 0.8 mV when only the bisection window moved
(typ, code 1 to 2: 1.54 mV in one window, 0.54 mV in another; code 126 to 127 came out
negative). A 0.1 mV sweep at code 0 showed an isolated wrong decision 1 mV from the trip
point. Tighter tolerances (reltol 1e-5, trtol 1, smaller abstol) gave the same decisions, so
it was not integration error.

Cause: each transient starts from a DC operating point, and with ck low the SR latch is
bistable; the operating point took q/qb from the previous analysis' solution, sometimes the
metastable q = qb = 0.65 V. The NOR gates then load op and on differently from run to run.
At the end codes the dip-din difference crosses zero during regeneration, so the decision
is very sensitive to that load.

Fix: a trip bench sets `.nodeset v(q)=0 v(qb)=vdd` (or the reverse), and a delay bench
also presets q and starts with a cycle 5 mV below the trip point. This was done in the
core sizing runs; the benches in benches/ were not changed or checked for it. With the preset the steps are
reproducible; the remaining dependence on the previous decision is about 0.06 mV (typ, codes
0 to 127, q preset 0 against 1, schematic simulation, ngspice 45).

The delay bench's `from=5n` on the measurement also moved the clock edge that the trigger
counted; the sizing runs used `td` on both trigger and target with rise=1 of the edge of interest.
