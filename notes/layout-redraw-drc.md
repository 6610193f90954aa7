# Redrawn core: DRC findings of the edge lines

Each was seen in `signoff run signoff/core.toml --only drc,lvs,pex` on drafts of the redraw
that moved dip and din to the core's edges (notes: layout-dip-wiring-load, section 5), and
fixed in layout/shutcal_core.tcl.

- **Metal2 area (M2.d).** With the latch stage still at the bottom, the M2 stub from each
  latch input gate to the edge line was 0.4 um long between via centres, 0.138 um2 against
  0.144 um2. The stub was lengthened to 0.45 um; the inputs later moved below the trim array,
  where the stub is 0.65 um.
- **Metal3 space (M3.b), op line and the dummy's drop.** The op line at x = -2.9 um, with the
  latch inputs between the array's supply rails, came 0.15 um from the M3 line that ties the
  dummy trim unit to vdd (x = -2.45 um) and from its via stack. The inputs moved below the
  precharge row, where the drop has ended, and the op and on lines moved out of its reach.
- **Metal3 space (M3.b), op line and the clock stacks.** op and on at x = -2.4 and +2.4 um came
  0.1 um from the 0.4 um pads of the clock stacks at x = -2.0 and +2.0 um in the tail row. They
  run at -2.6 and +2.6 um.
