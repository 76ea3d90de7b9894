# Core size of the control logic under the stock power grid

A run of the control logic's flow at 55% core utilization stopped in the power grid step with "PDN-0185 Insufficient width (47.52 um) to add straps on layer TopMetal1". The stock ihp-sg13g2 grid places TopMetal1 and TopMetal2 straps at an offset of 13.6 µm and needs about 54 µm of core in each direction for them. rxfe_ctrl is small enough that a utilization target gives a narrower core.

Fix: the flow configuration sets the die and core explicitly (a 94 µm die with the stock 17.5 µm margin, which leaves a core of 58.56 µm by 56.7 µm after snapping to the site grid) instead of a utilization. The placed cells take about 45% of it.
