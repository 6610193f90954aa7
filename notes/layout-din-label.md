# Drawn core: din's label not written

**Seen.** The core's GDS carried a text for dip but none for din. The sign-off's extraction
named both nets, so nothing failed; a copy of the core extracted outside the sign-off (the
two-core measurement of notes: layout-column-abutment) had din as an unnamed node.

**Cause.** The layout script put din's label 0.21 um below the lower drain track of the pair's
second row, where din's Metal3 line ends 0.1 um higher. Magic writes no label that is not
on its layer.

**Fix.** din's label stands on its line level with dip's, 0.21 um below the first drain track.
The extracted netlist is unchanged.
