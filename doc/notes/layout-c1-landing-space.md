# Cascode landings closer than the wide-line space

The drawn core passed the kit's DRC, but `python3 layout/rule_margins.py build/gds/rxfe_lna_core.gds` printed `metal3_wide_space_min_um = 0.215` against the specification's 0.24 µm for Metal2 to Metal5 lines wider than 0.39 µm over a run above 1 µm. The pair lay on the xlna.c1 strap of the RF block, between the 1.0 µm Metal3 drop from a Q1 collector and the 1.2 µm Metal3 drop to the Q2 emitter beside it, both 2 µm long over the strap.

Cause: the landings of both rows on the strap were joined into one via array only where they overlapped. These two drops belong to one net but stopped 0.215 µm apart, so they were drawn as two wide lines with a narrow gap between them. The script checked spaces between different nets only.

Fix: landings on the strap that come within the 0.6 µm space of the routing are joined into one Metal3 piece and one via array. The script now measures every wide-line space of the finished cell with the functions of layout/rule_margins.py and stops before the GDS is written if a space is below its rule, whether the two shapes are of one net or two. After the change the least Metal3 space beside a wide line is 0.600 µm, DRC and LVS pass, and the extracted core gives the same figures as before (S11 in LP −13.97 dB and the least mu in HL 1.0265 at tt, noise figure 2.367 dB at ss_hot).
