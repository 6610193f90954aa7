# Corner crossings

**Run.** `make crossings` (sizing/crossings.toml, `signoff sim` of tgsw_ron, delay,
history, end_pos and end_neg, one nominal run each), schematic, the sizes of sizer round
1, evaluation 19, 2026-12-25, about 20 minutes on 3 cores. The crossings named by the
specification that the sign-off corners already hold are not repeated: slow process,
cold and the low supply is slow_cold; fast process, cold and the high supply is fast.

| corner | process, supply, temperature, passives | tgsw_ron | delay | history | end_pos | end_neg |
|---|---|---|---|---|---|---|
| ff_hot_lv | ff, 1.08 V, 85 C, bcs | 628 Ohm | 0.825 ns | +0.082 mV | code 90, 0.21 mV | code 38, 0.84 mV |
| tt_pass_bcs | tt, 1.2 V, 27 C, bcs | 557 Ohm | 0.795 ns | +0.106 mV | code 92, 0.68 mV | code 36, 0.29 mV |
| tt_pass_wcs | tt, 1.2 V, 27 C, wcs | 557 Ohm | 0.795 ns | +0.106 mV | code 92, 0.68 mV | code 36, 0.29 mV |
| ss_pass_bcs | ss, 1.08 V, 85 C, bcs | 1056 Ohm | 1.233 ns | +0.059 mV | code 96, 0.06 mV | code 31, 0.18 mV |
| ff_pass_wcs | ff, 1.32 V, -20 C, wcs | 323 Ohm | 0.538 ns | +0.137 mV | code 88, 0.14 mV | code 39, 0.18 mV |

The limits are those of the rows: tgsw_ron at most 2000 Ohm, delay_1mv at most 1.5 ns,
history at most 0.1 mV, range_end_pos and range_end_neg at most 1.5 mV.

**Passive corners.** The IP holds no resistor or capacitor of the kit (every capacitor
is a MOS device, and the bench's 1 kOhm sources are not the IP's), so the res and cap
corners move nothing: tt with bcs and wcs passives gave the same figures to the last digit.

**Miss.** The history term exceeds 0.1 mV at tt (+0.106 mV) and at ff cold with the high
supply (+0.137 mV). It does not come from the precharge at these corners, where dip and
din reach vdd in the reset phase with either precharge width (notes/trip-history.md: the
+0.09 mV at fast_hot was the same with 0.4 and 1.0 um). A likely cause, not yet shown, is
the SR latch: a NOR input's capacitance depends on the state of the gate's other input, so
op and on are loaded unequally according to the previous decision. The case is kept as
the history row at slow_cold, typ and fast_hot, and listed on signoff/pending until the
cause is shown and mended.

**Run with the energy round's sizes (2026-12-27).** `make crossings` on the working tree of
commit 254982b (the sizes and drawn core of commit 0dcd0eb), extracted core, the other blocks
from their SPICE, one nominal run each, 33.7 CPU-minutes on 3 cores. Every figure is inside its
row's limit:

| corner | tgsw_ron | delay | history | end_pos | end_neg |
|---|---|---|---|---|---|
| ff_hot_lv | 628 Ohm | 0.807 ns | 0.012 mV | code 126, 0.68 mV | code 2, 0.14 mV |
| tt_pass_bcs | 557 Ohm | 0.807 ns | 0.004 mV | code 126, 0.57 mV | code 2, 0.18 mV |
| tt_pass_wcs | 557 Ohm | 0.807 ns | 0.004 mV | code 126, 0.57 mV | code 2, 0.18 mV |
| ss_pass_bcs | 1056 Ohm | 1.341 ns | 0.012 mV | code 126, 0.49 mV | code 2, 0.14 mV |
| ff_pass_wcs | 323 Ohm | 0.519 ns | 0.004 mV | code 126, 0.37 mV | code 2, 0.45 mV |

The history term that exceeded 0.1 mV at tt and at ff cold in the schematic run above is now
at most 0.012 mV at every crossing. The end benches' drift moves run only at slow_cold and typ,
so their drift rows print no value at the crossings.
