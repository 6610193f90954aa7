# Energy split bench: the waveform read

`signoff sim signoff/shutcal.toml energy_split --corner typ` (extracted core, working tree of
commit 254982b, build/plots/energy_split) was read in one decision period, the sixth after the
start (t0 = 20.5 ns, clk rising at t0 and falling at t0 + 2 ns), by integrating each ammeter over
the two half periods:

| supply | peak | charge, clk high | charge, clk low |
|---|---|---|---|
| clock driver | 356 uA at +0.18 ns | 34.5 fC | 17.7 fC |
| core | 282 uA at +2.28 ns | 63.1 fC | 109.6 fC |
| SR latch and inverters | 70 uA at +0.85 ns | 10.3 fC | 1.6 fC |
| input switches | 33 uA at +0.21 ns | 0.01 fC | -0.01 fC |
| the IP's supply | -359 uA at +2.24 ns | -107.9 fC | -128.9 fC |

The phases are those of the circuit: the clock driver draws on both edges, more on the rising
one. The core draws in the evaluation half for the latch stage's regeneration, and most in the
reset half, when the precharge refills dip and din after the falling edge. The SR latch switches
0.85 ns after the rising edge, after the decision. The switches only pass charge back and forth.
The IP's supply current is negative (supplying) and equals the sum of the four blocks in each
half period. q alternates 0 and 1.2 V on every decision read.
