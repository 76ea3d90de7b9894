# Top plates of the DC block not joined

The first RF block failed LVS with one cap_cmim top plate on a net of its own and TopMetal1 spaced under 1.64 µm (TM1.b) between the two plates of the DC block.

Cause: the TopMetal1 bridge between the two top plates ended exactly at the edge of one plate, and rounding left a gap of a few nanometres between them.

Fix: the bridge overlaps both top plates by 0.8 µm.
