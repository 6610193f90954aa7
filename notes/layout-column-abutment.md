# Drawn core: neighbours at the column pitch

## 1. Arrangement

The core is 9.8 um wide, and columns are meant to stand at a pitch of the core's width. Two
copies of the drawn core (`make layout`, commit b085ad6, committed unit L 0.20 um, W 0.18 um)
were placed side by side and extracted together, C-only, with the sign-off's extraction
settings. Three arrangements were drawn:

| arrangement | placement of the neighbour | edge shared |
|---|---|---|
| same | translated by 9.8 um | din side of one core, dip side of the next |
| mirrored, right | mirrored in x about x = 4.9 um | din side of both |
| mirrored, left | mirrored in x about x = -4.9 um | dip side of both |

In the same orientation the vdd strap of one core (Metal5, x = 4.4 to 4.9 um) touches the vss
strap of the next, and the extraction merges the two supplies. A row at this pitch must
therefore alternate the core's orientation, so that vdd meets vdd and vss meets vss.

## 2. Coupling to the neighbour

The coupling between a core's nets and its neighbour's, summed over every capacitor between
the two nets, is given below (extracted, fF). Couplings under 0.005 fF are left out.

| net of the core | same | mirrored, right | mirrored, left |
|---|---|---|---|
| dip | | | 5.13 to dip, 0.02 to vdd, 0.005 to ck |
| din | 5.11 to dip, 0.02 to vdd, 0.01 to op, 0.005 to ck | 5.15 to din, 0.005 to ck | |
| xp | 0.008 to xp | 0.008 to xp | 0.008 to xp |
| xn | 0.008 to xn | 0.008 to xn | 0.008 to xn |
| op | | 0.01 to op | 0.13 to op, 0.005 to ck |
| on | 0.12 to op, 0.005 to ck | 0.13 to on, 0.005 to ck | 0.02 to on |

Almost all of it lies between the two trim arrays' gate lines (Metal1 at x = ±4.72 um, so the
two lines are 0.2 um apart over about 14 um) and the rows' poly contact heads, which end
0.03 um from the core's edge. The total extracted wiring on the shared node rises from
11.92 fF alone to 16.03 fF (din, mirrored right) and from 11.96 fF to 16.06 fF (dip, mirrored
left). The lone core, extracted by the same steps, gives 11.96 fF and 11.92 fF, as
`signoff run signoff/core.toml` does.

## 3. What it means for crosstalk

Each node of a core in a mirrored row couples about 5.1 fF to the like node of one neighbour
(dip to the left, din to the right), about 40 % of its own wiring. The columns are clocked
together, so the coupled nodes fall together; what reaches a core is the difference between
the fall of its left neighbour's dip and its right neighbour's din, and that difference
follows those columns' inputs and trim codes. A column's offset then depends on what its
neighbours see. The size of that offset was not simulated; it needs a bench of three
extracted cores with unequal inputs. The same 5.1 fF also adds to the load of each node
in the row, against the budget of 10 fF of notes: layout-wiring-budget.

The inputs of the pair (xp, xn) couple 0.008 fF to the neighbour's, and the latch outputs
at most 0.13 fF.

## 4. Abutment rules and the levers

The kit's KLayout deck (the sign-off's front and back runs, on the two-core GDS) found, at
9.8 um mirrored: NW.b 27, Act.b 12, Gat.b 60, M1.b 13, M2.b 11, M3.b 10, M4.b 10 and V1.b 1
(the tie rows, the wells, the poly heads and the supply stacks run to the edge). At a pitch of
10.0 um (0.2 um between cores) NW.b 13 and M5.b 1 remain, and 1.85 fF lies between the two
dins. The lone core is clean.

The gate line's place sets the coupling. With the gate line nearer the array, mirrored at
9.8 um (extracted):

| gate line at | din alone | din in the row | din to the neighbour's din |
|---|---|---|---|
| ±4.72 um (drawn) | 11.92 fF | 16.03 fF | 5.15 fF |
| ±4.62 um | 12.00 fF | 12.94 fF | 1.88 fF |
| ±4.55 um | 12.15 fF | 12.68 fF | 1.41 fF |
| ±4.45 um | 12.74 fF | 13.03 fF | 1.08 fF |

Moving the gate line 0.17 um inwards costs 0.2 fF on the lone core and saves 3.4 fF in the
row. It was not committed: the wells, ties and stacks at the edge need a margin of their own
for the row to be drawn at all, and the two belong in one change.

## 5. Method

A copy of the core's GDS is made into a cell `pair` with KLayout's Python module, holding the
core and a second instance of it (mirrored: `DCplxTrans(1, 180, True, 9.8, 0)`). Magic, with
the kit's magicrc:

    gds read pair.gds
    load pair
    flatten -nolabels flatpair
    load flatpair
    # the core's top labels, suffixed _a and _b, at their places in each instance:
    # box values X Y X Y ; label dip_a c m3 ; ... (dip, din, xp, xn, op, on on Metal3)
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o pair.spice

The capacitors between a net of one instance and a net of the other are summed by name.
Labels are copied rather than flattened because the device cells carry labels (D, S, G) of
their own.
