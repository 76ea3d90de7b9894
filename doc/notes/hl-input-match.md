# HL input match after the switched capacitance

The switched HL input capacitance (380 fF across base and emitter through an NMOS) pulled Re(Zin) in HL from about 100 ohm to 60 to 77 ohm, but it also made the input more inductive, by about 39 ohm at 5.8 GHz. HL S11 fell to -8.7 dB at ss_hot (`signoff sim benches/records.toml lna_sp --schematic` at every corner and crossing). LP was already inductive by 14 to 20 ohm.

Fix: Lg from 1.83 to 1.35 nH, which takes about 17 ohm of reactance out of both ranges and 0.5 dB of coil loss out of the noise figure. S11 is now -13.0 dB or better in LP and -13.3 dB or better in HL at every corner and crossing on the schematic.
