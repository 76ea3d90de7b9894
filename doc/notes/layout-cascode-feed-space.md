# Cascode base feed too close to its island

The first RF block failed the kit's DRC with Metal2 spaced 0.2 µm (M2.b) at the foot of the cascode base feed xlna.xrb2.

Cause: the resistor stood 0.2 µm above the Metal5 island that takes the top plate of xlna.xcb2 down to Metal2, and the via stack of its lower end came within 0.2 µm of the island's Metal2.

Fix: the resistor stands 1.0 µm higher, with a Metal3 drop from its end to the island.
