# Via3 arrays that overlapped on the cascode strap

Packing the units of the Q1 row closer failed the kit's DRC with Via3 spaced under 0.22 µm (V3.b) on the xlna_c1 strap.

Cause: the drop of a Q1 collector and the drop of a cascode emitter landed on the strap at overlapping places, and each had its own via array, so cuts of the two arrays came too close.

Fix: the landings on the strap are merged where they overlap, and one via array is drawn for each merged landing.
