# Settling of the mixer input in the transient benches

With two 4 pF coupling caps in the mixer input, the supply_ripple bench read -40.9 dBc on vcclna at ss_cold in LP, and the same deck with no ripple at all still read -39.0 dBc at the vcclna bins and -44.2 dBc at the vcc bins (commit 427e918, both cores extracted). The IF envelope fell from 345 to 334 mV between the two halves of the window, so a single-bin DFT of the window took the settling carrier's leakage for sidebands.

Cause: the transient starts the LO at zero, which moves Q3's operating point, and Q3's base then settles through its 13.3 kohm feed into the 4 pF of xcrf2. A deck that probed the nodes at ss_cold showed q3b still falling after 50 IF periods while vb stayed at 883.9 mV. The IF envelope was within 3 % of its value at period 52 only after about period 32, where the former 1.5 pF input settled by period 16. The chain benches, which read the IF over periods 16 to 24, gave 0.27 dB more gain at tt and 0.45 dB more at ss_cold than over periods 48 to 56.

Smaller base caps settle faster but cost gain. Over periods 48 to 56, xcrf2 of 2 pF gave 23.62 dB at tt and 1.5 pF (with 6 or 8 pF for xcrf) 23.42 to 23.46 dB, against 24.61 dB with 4 pF (build/work scratch configurations on commit 427e918).

Fix: xcrf2 stays at 4 pF (xcrf is now 1.5 pF for the supply step, note mixer-input-supply-step). chain_lp, band and the mixer core's chain bench read periods 32 to 40. The supply_ripple bench opens its window at period 32 and takes the IF's complex envelope over each IF period. It fits the envelope's logarithm with a cubic drift over the window beside the ripple's harmonics, so the sidebands are read against the settling carrier (benches/supply_ripple.py). With no ripple the fit reads -64.9 dBc at the vcclna bins and -91.4 dBc at the vcc bins at ss_cold in LP (window from period 32, commit 1336478), and -82 dBc with the window from period 48. The model bench keeps periods 16 to 24 for the chain and the mixer alike, because row model_gain compares the two and the model bench is the longest in CI. Its absolute gain (row model_trimmed_gain) therefore reads about 0.3 dB high at tt.
