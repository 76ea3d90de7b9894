# Via arrays of the stacked straps

The first drawing of the stacked straps failed the kit's DRC with Via4 and TopVia1 cuts of the wrong width (V4.a, TV1.a) and spaced too closely (V4.b, TV1.b), in 226 places (`signoff run signoff/rxfe_core.toml --only drc,lvs`). LVS matched.

Cause: three separate faults. The old Via4 array that joined the emitter strap to Cex's bottom plate overlapped the new array along the strap. The base strap's TopVia1 array began over the TopVia1 of the island on Cex's top plate. An array along a strap holds several hundred cuts, and each cut was snapped to the grid on its own, so floating-point error put some cuts one grid step nearer their neighbours.

Fix: each strap draws one array for each via layer, beginning clear of the island's via, and the old Via4 array at Cex is gone. A long array is moved onto the grid as a whole before its cuts are written. Where the emitter strap's Metal4 and Metal5 reach further than its TopMetal1, the Via4 array covers the whole length and the TopVia1 array only the TopMetal1.
