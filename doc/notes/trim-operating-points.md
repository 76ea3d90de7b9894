# Trim operating points that stopped at random

The trim bench solves 36 operating points for each corner and sample, each one from a cold start because every code change is an alterparam and a reset. With 30 mismatch samples at each corner, a few runs stopped: tt sample 20 (LP code 12) failed all of gmin stepping, source stepping and the transient operating point, and ss_hot sample 23 printed a singular matrix at the LO bias diode xqlo during a solve that then converged. The bench treats both as a failed run.

Cause: the first Newton run of a cold operating point places every HBT at its critical junction voltage. With self-heating on, that guess gives a NaN in the temperature limiter, and the matrix that follows can be singular. The first run failed at almost every point, so gmin stepping solved nearly all of them anyway. A nodeset on the reference mirror's pref let more points converge without stepping, but raised the singular-matrix warnings to 13 of 60 runs.

Fix: the trim deck sets `.option noopiter`, so every operating point starts with dynamic gmin stepping. Over 402 runs of the bench script on the schematic without the node shunt (100 samples at each of the four corners and two nominal runs, 14,472 operating points), no run failed and no point needed more than dynamic gmin stepping. The failure pattern of the bench is unchanged.

On the extracted core the warning is rarer but not gone: 1 of 30 samples at tt (a Q1 unit, HL code 8), none at ss_cold and ff_cold, and 2 of 30 at ss_hot, both at the two dummy HBTs whose four terminals all sit on gnd (`signoff sim signoff/rxfe.toml trim --corner CORNER -j 2`). With the dummy collectors on vcc, the ten ss_hot points that had failed all converged. Dynamic gmin stepping with a factor of 5 in place of 10 converged at all eleven known points, but took three times as long.

Adopted: the trim deck now also sets a gmin step factor (first 5, then 4, below). With the replica cascode added, the extracted core failed 5 of 30 samples at ss_hot with a singular matrix at a row dummy, and with the smaller gmin steps all 30 converged (`signoff sim signoff/rxfe.toml trim --corner ss_hot -j 6`, 44 s on 6 cores).

The 300-sample record (`make trim-mc`, extracted core, tt) then converged at 299 samples. Sample 277 stopped on a singular matrix at an internal collector node of the error amplifier's qc1 during the production sweep. Rerun alone, it converged with gmin steps of 4, and so did the whole 300-sample record (`make trim-mc`, 5 min on 8 cores). The deck now uses steps of 4.
