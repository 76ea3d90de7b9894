# Second mixer termination at the resistor corners

The IF input of rxfe_mixer2 with the switches open must read 900 to 1100 Ω at every corner, which is exactly the ±10 % sheet spread of rppd between bcs and wcs. A single 500 Ω rppd on each side (w = 2 µm, l = 3.59 µm) measured 498.9, 542.6, 549.1 and 450.7 Ω at tt, ss_cold, ss_hot and ff_cold in a DC run of the schematic device alone, so a termination built of it has no room for anything else that moves.

The first version therefore made each half of two short rppd in series (w = 1 µm, l = 0.7 µm). Their contact heads are a fixed 35 Ω·µm that does not follow the sheet corner, and they carry about a quarter of the resistance. That version (never committed, `signoff sim` of benches/if_load.sp on the schematic) read r_ohm = 1032.1, 1111.6, 1094.6 and 975.9 Ω at tt, ss_cold, ss_hot and ff_cold, and failed at ss_cold. The resistors alone were 499.7 Ω a side at tt. The other 3 % comes from the 5 pF coupling capacitor in series, whose reactance and the parasitics on the switch side raise the parallel resistance seen at ifp and ifn.

Fix: the resistors were shortened to l = 0.66 µm, which centres the spread. On commit 64362a8 the bench reads as follows, run on the schematic one corner at a time with `signoff sim CONFIG if_load --corner C` from a working configuration that includes signoff/rxfe.toml and adds rxfe_mixer2 and the bench.

| Corner | r_ohm | c_pf | vcm2 (V) |
|---|---|---|---|
| tt | 990.5 | 0.300 | 0.251 |
| ss_cold | 1066.2 | 0.318 | 0.272 |
| ss_hot | 1048.3 | 0.319 | 0.271 |
| ff_cold | 938.9 | 0.281 | 0.234 |

Most of the 0.3 pF is two 0.12 pF cap_cmim across ifp and ifn, placed in opposite orientation so that each side carries one bottom plate. Extraction will add wiring capacitance to this estimate, and the explicit capacitors are the place to take it back.
