# Device currents in an ac analysis

The mixer noise bench first took the small-signal tail current at the RF band from the collector currents of Q4 and Q5, saved with `.options savecurrents`. In ngspice-45 the vectors `@q.xmixer.xq4.qnpn13g2[ic]` of an ac plot are real and hold the DC collector current, with no imaginary part, and a one-transistor deck gives the same. `@q...[ie]` and `@q...[is]` come out empty. No error or warning is printed.

Fix: benches/mixer_noise.sp measures currents only at its own test sources. The tail current of each band is the common-mode voltage of ifp and ifn under the RF source divided by that voltage under a 1 A test current split between both nodes. No bench of the project reads a device current from an ac plot.
