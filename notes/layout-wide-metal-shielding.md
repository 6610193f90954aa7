# Wide-metal spacing: two wide lines facing each other

**Seen.** A test layout of two 0.5 um Metal2 lines 0.22 um apart over a 3 um run, beside a
0.2 um line 0.22 um from a 0.5 um line, was run through the kit's KLayout deck
(`signoff run ... --only drc` on a scratch configuration). The deck flagged the narrow-wide
pair (M2.e) and not the wide-wide pair, which the rule (0.24 um beside a line wider than
0.39 um over a run above 1 um) also forbids. layout/rule_check.py, written the same way as
the deck (separation of the metal from its wide part), missed it too.

**Cause.** The separation check shields by default: the wide line's own metal edge lies on
the edge of its wide part and hides it from the facing line, so a pair where both lines are
wide is never measured.

**Fix.** layout/rule_check.py measures without shielding. Its test
(tests/test_rule_check.py, test_wide_metal2_pair and test_metal2_cases) has both lines wide.
On the drawn core it counts no violation; its wide lines are the two 0.5 um Metal5 supply
straps, the 0.4 um pads of the via stacks and a few 0.4 um Metal2 jogs shorter than 1 um.
