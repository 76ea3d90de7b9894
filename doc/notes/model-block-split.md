# Splitting the chain into blocks for the model

## Failure
The model's conversion gain is the product of an LNA gain and a mixer gain, each from its own block run. Three ways of splitting the chain at lna_out were tried, each at ff_cold, the corner with the largest error. The figures come from `signoff sim signoff/rxfe.toml model --corner ff_cold` on the extracted core with the mixer and LO buffer as schematics, the first from the first release run.

| Attempt | LNA block | Mixer block | Error against the chain, LP |
|---|---|---|---|
| 1 | AC gain into the mixer with the LO quiescent | stiff voltage source at its RF port, 10 and 60 mV | -0.82 dB |
| 2 | open-circuit gain and output impedance | Thevenin source, a resistor and a coil in series | +1.33 dB |
| 3 | open-circuit gain and output impedance | Norton source into the load coil and the rest of the output admittance | +0.03 dB |

## Cause
With the LO running, the input of Q3 differs from its quiescent input, so the first split loaded the LNA wrongly. The second took the LO-driven input into account but gave the source a series impedance, which is right at the RF only. At the harmonics that the switching pair draws through Q3, the real output is a tank and the series coil is nearly an open circuit, so the RF port swung too far.

## Fix
The mixer block is driven by a current source into a copy of the load coil, with the rest of the LNA's output admittance at the RF (a resistor and a capacitor or coil to vcc). Its level is the LNA's open-circuit voltage at the chain's input level, and 8 dB more for the compression fit. The model's gain then agrees with the chain within 0.031 dB at every corner of the release run on commit 721a44a (0.008 dB at tt).
