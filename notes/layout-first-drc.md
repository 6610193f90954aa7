# Drawn core: first DRC findings

Each was seen in `signoff run signoff/core.toml --only drc` (the kit's KLayout deck) on the
first drafts of layout/shutcal_core.tcl, and fixed in the script.

- **Minimum metal area (M1.d to M4.d).** Lone via pads (0.29 x 0.2 um) in the supply and
  input stacks, and the Metal1 at a driver's drain contact, were below 0.09 um2 (Metal1) and
  0.144 um2 (Metal2 to Metal4). Stacks now use 0.4 um square pads; the drain pad runs 0.3 um
  away from the gate; short trim jogs are 0.4 um wide.
- **Poly space (Gat.b).** Trim columns at 0.8 um pitch left 0.025 um between one column's
  poly end and the next one's gate contact: the turned unit spans 0.775 um of poly. The
  columns now come in facing pairs (notes: layout-dip-wiring-load) placed from the unit's
  own extents.
- **Metal1 space (M1.b).** A driver's drain via pad, centred on its contact, came 0.16 um
  from the source contact of the same device (w of 0.3 um and more puts the contacts closer),
  and a pair's gate via lay 0.175 um above the gate contact. The pads were moved off the gate
  side and the gate tracks 0.05 um further out.
- **Metal4 notch (M4.b).** The first input line of the driver tiles started 0.15 um from the
  stack pad it leaves; the lines now start 0.6 um from it.
