# Operating points stopped by the self-heating limiter

After the error amplifier changed, the operating points of lna_sp, lna_noise and lna_iip3 at tt failed: ngspice reported a NaN in the HBT temperature limiter on the first Newton steps from zero, then gmin and source stepping and the transient operating point all failed. Removing a capacitor, which plays no part in DC, made it converge, so the failure depended on the matrix order and not on the circuit.

Fix: rxfe.toml and rxfe_core.toml set `rshunt=1e12` for every simulation. It changes S11 at tt by less than 0.002 dB. A nodeset on vb also worked, but could not be written for the extracted netlist.
