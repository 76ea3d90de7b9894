# Range change

The first range_step run read 8.8 mA in LP after the range pin fell. The range pin was a B source with a pwl of time, and such a pwl carries its last slope on past its last point, so the pin fell to -4 kV. The pwl now ends on a flat pair of points.

The LNA current then settles within 2% of its new value in 215 to 526 ns after the range pin changes (extracted core, commit 78e75b4), slowest at ss_hot from LP to HL. The change is slew limited. vb must rise by about 160 mV at ss_hot, because Q1's base current through its 8 kohm feed rises with the range, and the first stage charges the 5 pF Miller capacitor with at most its 7 to 10 uA tail.

One attempt was made to speed it up: a first stage with three times the tail current, 32 kohm loads and 10 kohm in each emitter, so gm1 stays and the slew rate triples. It settled from LP to HL in 366 ns at ss_hot, but the lower first-stage gain turned the second stage's input offset into a 5% shift of the untrimmed current (code 8 held at tt instead of 7), and the supply-step settling at ff_wcs_cold grew to 212 ns. It was not taken. The row range_step_settle holds the repaired loop at 600 ns.
