# Largest test input of each range

The stress row asks that no HBT sees a collector-emitter voltage above 1.6 V at the 1.6 V supply with the largest test input. That input is defined for each range, and the datasheet states it:

| Range | Largest test input |
|---|---|
| LP | two tones at 5750 and 5850 MHz, -25 dBm each |
| HL | two tones at 5750 and 5850 MHz, -25 dBm each, and one tone at 5796 MHz at -9 dBm |

The LO is at 5152 MHz and -5 dBm available in every case, and every source is 50 ohm.

## Failing case

The compression record swept both ranges up to -9 dBm, while the vce bench applied only the two-tone pair. In LP the cascode Q2 then leaves its rating by far. At -9 dBm and 1.6 V the vce_limit record reads 1.77 V on Q2 at tt and 1.91 V at ff_cold, on the extracted core with the mixer and LO buffer as schematics (`make vce-limit`, commit 50c7680). With the same tone in HL, Q2 stays at 1.07 V at tt and 1.10 V at ff_cold (vce bench, same commit). The project therefore applied an input at which its own stress row fails.

## Cause

In LP the load across Lload is the tank with 180 ohm, so lna_out swings far above vcclna once the LNA is driven deep into compression, while Q2's emitter stays near its base less one VBE. The -9 dBm level lies 23.5 dB past the LP input compression point. In HL the 12 ohm branch across the load holds the swing, so the same level is harmless there.

## Fix

The LP compression sweep now stops at -25 dBm, about 7.5 dB past its compression point, and HL keeps its top at -9 dBm. Both sweeps step by 1 dB around their compression points. The vce bench runs three transients at every corner, the pair in LP and the pair and the -9 dBm tone in HL, and its figure vce_max_v is the worst over every HBT group, range and input. The bench names the range, input and group of that worst case.

The vce_limit record sweeps one tone at 5796 MHz in each range at 1.6 V and gives the RF level at which the first HBT group reaches 1.6 V, for the absolute maximum rating. The circuit is unchanged.

## Results

Compression at tt (`make compression`, commit f5e9177):

| Range | Small-signal conversion gain | Input 1 dB compression point | Sweep top |
|---|---|---|---|
| LP | 24.93 dB | -32.48 dBm | -25 dBm |
| HL | 13.24 dB | -18.88 dBm | -9 dBm |

The earlier -32.9 and -19.2 dBm came from steps of 4 and 3 dB about the point. The gain falls faster with each dB, so a straight line across a wide step placed the point too low.

Largest collector-emitter voltage at 1.6 V (`signoff sim signoff/rxfe.toml vce --corner C`, and `signoff sim benches/records.toml vce --corner ff_wcs_cold`, commit 50c7680):

| Corner | LP pair | HL pair | HL -9 dBm tone | vce_max_v | Worst at |
|---|---|---|---|---|---|
| tt | 1.463 V | 1.375 V | 1.429 V | 1.463 V | LP pair, Q6 (LO buffer) |
| ss_cold | 1.468 V | 1.391 V | 1.482 V | 1.482 V | HL tone, Q6 (LO buffer) |
| ss_hot | 1.400 V | 1.398 V | 1.398 V | 1.400 V | LP pair, Qc2 (bias cell) |
| ff_cold | 1.522 V | 1.383 V | 1.489 V | 1.522 V | LP pair, Q6 (LO buffer) |
| ff_wcs_cold | 1.569 V | 1.383 V | 1.473 V | 1.569 V | LP pair, Q6 (LO buffer) |

Q2 peaks at 1.27 V in LP and 1.15 V in HL over these runs, so the LO buffer pair sets the figure. At the other crossings (`signoff sim benches/records.toml vce --corner C`, same commit) vce_max_v is 1.392 V at ff_hot_low, 1.503 V at ss_bcs_cold, 1.425 V at ss_bcs_hot and 1.392 V at ff_hot_high, each from the LP pair, and the HL tone reads at most 1.488 V (ss_bcs_cold).

RF level at which the first HBT group reaches 1.6 V, one tone at 5796 MHz at 1.6 V (`make vce-limit`, tt and ff_cold on commit 50c7680, the ff_wcs_cold crossing on commit 9ff83a5 with the same circuit):

| Corner | LP | HL |
|---|---|---|
| tt | -10.65 dBm, Q2 | +2.29 dBm, Q2 |
| ff_cold | -12.46 dBm, Q2 | +1.38 dBm, Q1 |
| ff_wcs_cold | -13.67 dBm, Q2 | +1.54 dBm, Q1 |

The LP pair lies 11.3 dB below the ff_wcs_cold crossing of LP, and 5.3 dB below it at the pair's peak envelope. The HL -9 dBm tone lies 10.4 dB below the ff_cold crossing of HL. The datasheet takes the lowest of these levels as the absolute maximum RF input of each range.
