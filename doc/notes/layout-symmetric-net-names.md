# Inner nets of interchangeable devices named after the layout

After extraction, the emitter nets of the reference diodes, the fixed trim units and the paired switched units (xbias_er1, xbias_er2, xbias_ef1 to xbias_ef6, xbias_et3a, xbias_et3b, and their switch nodes xbias_st3a, xbias_st3b) carried names such as "emitter" and "emitter_" from the layout. The vce testbench probes v(xcore.xbias.er1) and the others, which then did not resolve.

Cause: these devices are interchangeable in the schematic, so the match cannot tell which layout net is which schematic net, and the extracted netlist keeps the layout's names for them.

Fix: the script puts a text label with the flattened schematic name (xbias_er1 and so on) on a track of every inner net of the bias cell, on the Metal4 text datatype (50/25). A label that is no port name only names its net, so LVS still matches with the same ports, and every schematic net of the core now appears by name in the extracted netlist. The vce testbench now runs on the extracted core and gave vce_max_v = 1.459 V at tt, against 1.453 V on the schematic.
