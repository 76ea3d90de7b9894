# vce_limit transients at large LP inputs

The first vce_limit run swept both ranges from -30 to +6 dBm. In LP the transient stopped with "Timestep too small" at -4, 0, 2 and 6 dBm at tt and at 2 and 6 dBm at ff_cold, in the trim array, the replica cascode and Q3 (extracted core, `signoff sim benches/records.toml vce_limit --corner C --at vdd=1.6`, commit de2e7c6). An aborted transient still leaves its partial vectors, so the peaks of those levels came from a few nanoseconds only and fell out of the trend.

The LP sweep now ends at -8 dBm, more than 2 dB past the LP crossing at either corner, and HL keeps its sweep to +6 dBm, which converged. Each level checks that its transient reached 20 ns and otherwise prints a failure line, which the post script refuses.
