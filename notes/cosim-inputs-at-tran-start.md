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
