# tgsw: series gates that met Ron but not Ron matching

**Failure.** A first size, NMOS 6 um / 0.3 um (one finger) with PMOS 6 um / 0.3 um in parallel,
met the Ron limit with margin (1.58 kOhm at slow_cold mid-rail against 2 kOhm) but its Ron
mismatch between the inp and inn paths was sigma 4.6 % at slow_cold and 2.2 % at typ
(kit mismatch sections, 60 and 20 seeds, schematic, ngspice 45): sigma 72 Ohm at slow_cold. With 2 fC
of kickback per decision and a 0.35 ns integration, series and shunt gates of that size give a
mode term of about sqrt(2) x 72 Ohm x 2 fC / 0.35 ns = 0.6 mV, twice its 0.3 mV budget.

**Cause.** At slow_cold mid-rail the NMOS sits near threshold with 0.54 V of body bias, so its
Ron moves by about 0.9 % per mV of threshold, and the PMOS carries under 10 % of the current.
Threshold mismatch (3.9 mV um / sqrt(W L)) is almost the whole of the Ron mismatch; length and
width draws and the current factor add little.

**Fix.** L = 0.4 um and NMOS 8 um in one finger, PMOS 4 um in two fingers, for series and shunt
gates alike. The kit's lv NMOS has a strong reverse short-channel effect: at slow_cold Ron*W at
L = 0.4 um is 37 % below L = 0.2 um and about 5 % below L = 0.3 um, so the longer gate buys area
without losing Ron; and Ron*W falls with finger width, so one wide finger beats several narrow
ones. Result: Ron 1.06 kOhm at slow_cold; series p-n Ron mismatch sigma 3.0 % (32 Ohm) at
slow_cold and 1.6 % (9 Ohm) at typ (199 seeds); the mode-term resistance, series minus shunt
mismatch, sigma 43 Ohm at slow_cold and 12 Ohm at typ, about 0.25 and 0.07 mV for 2 fC over
0.35 ns. The cost is load: the cell puts about 35 fF on xp and xn (was 28 fF).
