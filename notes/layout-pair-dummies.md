# Drawn core: pair dummies counted as a device by lvs

**Seen.** The first lvs of the drawn core (`signoff run signoff/core.toml --only drc,lvs`)
failed: 39 sg13_lv_nmos in the layout against 38 in the schematic, with an extra device on
the tail net and a gate on vss.

**Cause.** The four dummies at the ends of the cross-quad rows had their gates on vss and
both diffusions on the tail. signoff drops a dummy only when every terminal is shorted; a
dummy whose gate is on another net is a device, and the schematic has none.

**Fix.** Each dummy's gate is tied to its outer diffusion (the tail) on Metal1, so all its
terminals are on the tail. It stays off (Vgs = 0), and its gate charge moves with the tail.
lvs then matched (298 devices, 16 ports).
