# Supply step at fast and hot

supply_step stopped with "timestep too small" at 50.5 ns, on the rising edge, at the crossings ff with bcs passives at 85 C (1.4 V and 1.6 V), naming Q1's self-heating instance. Gear integration alone did not help, and neither did gmin. Gear with reltol=1e-4 in the deck runs every corner, and tt reads the same within 0.4% of the peak.
