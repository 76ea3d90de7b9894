# Inner nets of the drawn core in decks

With the layout key in rxfe.toml, the vce deck failed with "no such vector" and lna_iip3 read the least VCE of Q2 as 1.39 V instead of 0.77 V. Both probed v(xdut.xcore.xlna.c1) through rxfe_top, and signoff renames inner nets of a drawn cell (xlna.c1 to xlna_c1) only behind an instance of that cell written in the deck itself. The B source took the unknown node as a new, floating one without an error.

Fix: vce, lna_iip3 and bias_loop place xcore in the deck and include benches/frontend.inc, which holds the rest of rxfe_top. tests/test_bench_wiring.py holds that wiring to rxfe_top.
