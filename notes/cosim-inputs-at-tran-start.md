# d_cosim heard only the inputs that changed within a transient

**Failure.** In the calibrate session (several transients in one ngspice session), the
trip point at override code 63, measured after one at code 64, came out at -40 mV instead
of about -0.6 mV, and the power-up calibration never raised ready. Schematic, typ,
ngspice 45, mismatch sample 1.

**Cause.** A small deck with the bridges and the wrapper alone showed it: each new transient
starts d_cosim with its inputs at 0, and an adc_bridge sends an event only when its input
crosses during that transient. An override bit held at vdd through two transients was seen
as 0 in the second: code 63 then 126 read back as 63 then 64.

**Fix.** The calibrate session drives the override and reset inputs with PWL sources that
step from 0 to their level 10 ps into each transient, so every input at 1 is heard at the
start of each run. The single-transient benches (function, lowvdd) are not affected.

**Second cause, same symptom.** Even with the stepped inputs, the override read back code 0
after the bisection runs: the bisection script destroyed each transient's plot, and in a
small deck with the bridges and the wrapper alone, any `destroy` (all plots or the current
one) left d_cosim's outputs at 0 in every later transient. The bisection script now keeps
its plots (the benches save only the nodes they need).

**Third cause: d_cosim's own output delay.** With both fixes the first decision of each
bisection run still went to q = 1 at -60 mV. The trim lines switched 1 ns after the
override stepped: d_cosim's `delay` parameter (its output delay) defaults to 1 ns
(ngspice's d_cosim interface specification). The trim then switched at the start of the
decision and kicked dip down by 0.4 V. In the function bench the same 1 ns put every new
code into the evaluation of the decision of edge w, which the logic never counts, so the
search was right but its bench did not hold to design review R5's 5 ps. Every deck now
gives the model delay=1e-12.
