# TopMetal1 space between the two mixer input caps

The mixer input's two coupling caps (xcrf and xcrf2, both 4 pF when this was met) are drawn one above the other below the left Q3 legs, and the bottom plate of the lower one (rfsh) reaches up to the Metal5 island of the upper one's top plate. The first drawing failed the kit's DRC on TM1.b (TopMetal1 space 1.64 µm) at the gap between the two caps (`signoff run signoff/rxfe_mixer_core.toml --only drc,lvs`).

Cause: the TopMetal1 strap of the upper cap's top plate runs 2.9 µm past the cap's edge to its island, and the lower cap stood 4 µm below, so the strap came 1.65 µm from the lower cap's top plate on the drawn grid and closer after the PCell's own rounding.

Fix: the lower cap stands 1 µm lower, and its bottom plate is extended by the same amount to the island. DRC then passed with LVS still matched.
