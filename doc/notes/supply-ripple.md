# Supply ripple on the mixer input

A 20 mV ripple at 644/70 MHz (9.2 MHz) on vcclna put AM sidebands on the IF at -16.8 dBc in LP at tt, and 20 mV at 644/35 MHz (18.4 MHz) on vcc gave -36.4 dBc in the same run (supply_ripple, tt, commit a3dc05b, extracted LNA core with the mixer as a schematic). HL gave -26.9 and -52.4 dBc. The load coil ties lna_out to vcclna below the RF band, and the 1.5 pF coupling cap into the 13.3 kohm base feed (8 MHz corner) passed the ripple to Q3's base. In LP Q3's degeneration is shorted, so a millivolt there moves the mixer current by several percent. A small-signal run (ripple source with ac 1, LO off) gave a 34 % modulation of Q3's current at 9.7 MHz for 20 mV on vcclna, and 4.3 % at 1 MHz.

Attempts, LP at tt, on the same netlists, with the modulation from the small-signal run and the gain from a chain_lp transient (24.93 dB before):

| Input network | Q3 modulation at 9.7 MHz | LP gain |
|---|---|---|
| 1.5 pF, 12.8 kohm feed to a 20 pF decoupled node, 500 ohm to the base | 5.1 % | not run |
| 1.5 pF, 300 ohm to ground, 1.5 pF | 0.94 % (2.4 % at 18.4 MHz) | 22.34 dB |
| 3 pF, 300 ohm to ground, 3 pF | about 1.7 % | 23.29 dB |
| 1.5 pF, 10 nH coil to ground, 1.5 pF | | 23.17 dB |
| 4 pF, 10 nH coil to ground, 4 pF | 0.47 % (0.97 % at 18.4 MHz) | 24.44 dB |

The gains in this table were read over IF periods 16 to 24, before the mixer input had settled (note mixer-input-settling), and serve to compare the networks.

A split base feed cannot reach the target, because the decoupling cap must be far larger than on-chip sizes at 9 MHz. A shunt resistor between two coupling caps rejects the ripple but loads the RF node and costs 1.6 to 2.6 dB. A shunt coil is a low impedance only well below the RF band, so the RF node keeps its level, and two larger caps keep the LNA load tuned.

Fix: lna_out reaches Q3's base through two MIM caps in series, and the node between them (rfsh, a pin of the mixer) returns to ground through a 10 nH coil in rxfe_top. The first cap (xcrf) is 1.5 pF and the second (xcrf2) 4 pF, because a larger first cap let a supply edge charge it through the coil (note mixer-input-supply-step). Its 36 ohm series loss holds that node at ground up to a few hundred MHz, and at 5.8 GHz it is a high impedance. The supply_ripple rows (at most -40 dBc at every corner in both ranges) judge it. The larger caps slowed the mixer input's settling in the transient benches, which note mixer-input-settling records.
