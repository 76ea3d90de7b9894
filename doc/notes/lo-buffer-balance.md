# LO balance at the switch bases

A ceiling of 1 dB on the balance of the LO at the switch bases (larger amplitude over smaller) was intended to catch an asymmetric LO route. The schematic misses it before any route exists. With -5 dBm of LO in LP the lo_drive testbench gives these figures (commit 747a1d8, extracted LNA core, mixer and LO buffer as schematics).

| Corner | b4 | b5 | Balance | Phase from 180 deg |
|---|---|---|---|---|
| tt | 262.8 mV | 226.5 mV | 1.29 dB | 8.5 deg |
| ss_cold | 200.0 mV | 196.4 mV | 0.16 dB | 9.1 deg |
| ss_hot | 213.6 mV | 201.2 mV | 0.52 dB | 9.8 deg |
| ff_cold | 307.6 mV | 250.5 mV | 1.79 dB | 7.1 deg |

The crossings of benches/records.toml (`signoff sim benches/records.toml lo_drive --corner C`, commit 822fbc1, the same views) reach 2.03 dB at 1.6 V and 85 C.

| Crossing | Smaller base | Balance | Phase from 180 deg |
|---|---|---|---|
| ff_hot_low | 208.9 mV | 1.28 dB | 6.4 deg |
| ss_bcs_cold | 189.4 mV | 0.66 dB | 6.1 deg |
| ss_bcs_hot | 192.1 mV | 0.96 dB | 6.9 deg |
| ff_wcs_cold | 249.5 mV | 1.21 dB | 10.5 deg |
| ff_hot_high | 253.3 mV | 2.03 dB | 7.4 deg |

## Cause

The imbalance is made in the LO buffer. At tt lop swings 1.27 dB more than lon, and the bases repeat it within 0.02 dB, so the coupling capacitors and base feeds add nothing. The buffer's tail is a resistor, so the emitters follow the driven base of Q6 and Q7 carries a smaller current swing. The Q7 load is twice the Q6 load to make up for that, but the ratio fits one drive level and one tail current only. The balance rises toward 3 dB as the LO falls (3.06 dB at tt and 2.30 dB at ss_hot with -26 dBm), and with -5 dBm it follows the supply and the tail current from 0.16 dB at 1.4 V and -40 C to 1.79 dB at 1.6 V and -40 C.

A smaller Q7 load only moves the spread. With 4.2 kΩ across the 420 Ω load (382 Ω), a copy of the testbench that was not kept gave 1.18 dB at ff_cold and 0.52 dB the other way at ss_cold, the same 1.7 dB spread about a lower centre (`signoff sim` at each corner from a scratch configuration that includes signoff/rxfe.toml, circuit of commit a3dc05b).

## Fix

The row lo_drive_balance holds the balance at 2.5 dB, 0.7 dB above the schematic's worst corner, which is left for the drawn route. At the ff_hot_high crossing 0.47 dB is left. The pair's current split follows the difference of the two base voltages, which stays a sinusoid of 50 % duty whatever the amplitudes and phases, so this imbalance costs little conversion gain. It does leave a common-mode LO at the switching pair's emitters. A ceiling of 1 dB needs a buffer whose balance does not depend on its drive, for example one with a current-source tail, and the row can then be tightened.
