# nisrxfrontend

nisrxfrontend is the 5.8 GHz ISM receiver front end of an industrial wireless sensor chip on IHP SG13G2. An inductively degenerated cascode LNA drives a single-balanced mixer whose LC load is tuned to a 644 MHz first IF. A differential-pair LO buffer acts as the balun for the 5152 MHz LO, and a bias cell holds an HBT replica of the LNA input device at a current set by an external reference, a 4-bit production trim code and the range pin. The low-power range (LP) runs the LNA at 3.0 mA, and the high-linearity range (HL) at 8.0 mA.

The receiver rxfe_rx continues to baseband as a sliding-IF receiver. The first LO is 8/9 of the RF, and a divide-by-8 of the first LO gives the second LO in quadrature, so the wanted channel lands at zero frequency. A passive NMOS I/Q mixer, driven by four 25 % phases, converts the first IF to the I and Q baseband. With if2en low the second IF is off and ifp and ifn serve as the first-IF outputs into the specification's 1 kΩ ∥ 0.3 pF, which the second mixer's termination presents.

```
 rfin ─ Cb ─ Lg ─┬─ Q1 ─ Q2 ─┬─ lna_out ─ C ─┬─ C ─ Q3 ─ Q4/Q5 ─┬─ ifp/ifn ─ Cc ─ 2 x 500 Ω to vcm2 ─ rxfe_mixer2 ─ bbip/bbin, bbqp/bbqn
                 Cex  │  Ls   Lload         Lrf (rfsh)          ▲     Lif ∥ Cif                               ▲
                      │   (coils outside the cores)             │ lop/lon ─ rxfe_div8 ─ i, q ─ rxfe_lo2 ─ p0, p90, p180, p270
   iref, range, trim[3:0] ─ rxfe_bias ─────┴─ vb, vblo ─ rxfe_lobuf ─ loin
   └──────── rxfe_lna_core ────────┘   └──────────── rxfe_mixer_core ─────────┘   second IF on vccif2, if2en
```

## Results

Every figure below comes from the CI run of 2026-12-25 on a fresh clone of commit 1ec23bf (`.ci/run`, which runs `signoff run` on signoff/rxfe.toml, signoff/rxfe_core.toml, signoff/rxfe_mixer_core.toml and signoff/rxfe_rx.toml, all SIGNOFF PASS). Both drawn cores, the LNA core (rxfe_lna_core) and the mixer core with the LO buffer (rxfe_mixer_core), are the extracted layouts with their wiring capacitance, and the coils are lumped models. Model rows compare the real-number model with those transistors, and logic rows come from the RTL in Icarus and the OpenROAD flow. Corners are tt (1.5 V, 27 C), ss_cold (1.4 V, -40 C), ss_hot (1.4 V, 85 C) and ff_cold (1.6 V, -40 C), and the stress row runs at 1.6 V at each of them. The trim rows with mismatch run 30 fixed-seed samples at each corner. doc/datasheet.rst gives every row at every corner.

| Row | Limit | tt | Worst | Worst at |
|---|---|---|---|---|
| conversion gain, LP, 644 MHz into 1 kΩ ∥ 0.3 pF | ≥ 14 dB | 23.93 dB | 18.86 dB | ss_hot |
| conversion gain at 5742 and 5850 MHz, LP (own row) | ≥ 14 dB | 23.67 dB | 18.73 dB | ss_hot, 5850 MHz |
| LNA S11, 5.725 to 5.875 GHz, LP | ≤ -8 dB | -13.94 dB | -11.84 dB | ss_hot |
| LNA S11, 5.725 to 5.875 GHz, HL | ≤ -8 dB | -21.09 dB | -15.34 dB | ff_cold |
| LNA noise figure at 5.8 GHz, LP (290 K source) | ≤ 3.0 dB (2.2 dB stretch at tt) | 1.55 dB | 2.44 dB | ss_hot |
| LNA IIP3, HL, tones at 5.750 and 5.850 GHz | ≥ -8 dBm (-3 dBm stretch) | 6.55 dBm | 3.01 dBm | ss_cold |
| least mu from 0.1 to 20 GHz, LP | > 1 | 1.029 | 1.022 | ff_cold |
| least mu from 0.1 to 20 GHz, HL | > 1 | 1.027 | 1.020 | ff_cold |
| LNA current error after trim, LP | ≤ 6 % | 0.67 % | 1.01 % | ss_hot |
| LNA current error after trim, HL | ≤ 6 % | 0.37 % | 3.10 % | ss_hot |
| error after trim, 30 mismatch samples, LP | ≤ 6 % | 1.62 % | 3.18 % | ff_cold, sample 10 |
| error after trim, 30 mismatch samples, HL | ≤ 6 % | 1.70 % | 4.00 % | ff_cold, sample 10 |
| margin of the untrimmed current inside the trim span, 30 samples | ≥ 0 % | 7.3 % | 2.7 % | ff_cold, sample 10 |
| untrimmed error at code 6, 30 samples, reported | 6 % stretch | 13.1 % | 18.7 % (missed) | ff_cold, sample 10 |
| largest HBT collector-emitter voltage, largest test input of each range, 1.6 V | ≤ 1.6 V | 1.46 V | 1.53 V | ss_cold |
| phase margin of the bias loop | ≥ 45 deg | 70.6 deg | 64.4 deg | ff_cold |
| LNA current peak through a 0.2 V supply step in 1 ns (own row) | ≤ 25 % | 16.5 % | 19.3 % | ss_cold |
| settling within 2 % after that step (own row) | ≤ 200 ns | 30 ns | 129 ns | ff_cold |
| settling within 2 % after the range pin changes, both edges (own row) | ≤ 600 ns | 268 ns | 526 ns | ss_hot |
| IF sidebands from 20 mV at 9.2 MHz on vcclna, LP (own row) | ≤ -40 dBc | -57.0 dBc | -56.2 dBc | ss_hot |
| IF sidebands from 20 mV at 18.4 MHz on vcc, LP (own row) | ≤ -40 dBc | -42.9 dBc | -41.3 dBc | ss_cold |
| IF sidebands from 20 mV at 9.2 MHz on vcclna, HL (own row) | ≤ -40 dBc | -46.2 dBc | -44.6 dBc | ss_cold |
| IF sidebands from 20 mV at 18.4 MHz on vcc, HL (own row) | ≤ -40 dBc | -52.5 dBc | -44.6 dBc | ss_hot |
| LO amplitude at the switch bases, smaller of the two (own row) | ≥ 110 mV | 222.0 mV | 192.5 mV | ss_cold |
| LO balance between the switch bases (own row) | ≤ 2.5 dB | 1.23 dB | 1.78 dB | ff_cold |
| total power, LP, tt and 1.5 V | ≤ 12 mW | 11.17 mW | | |
| total power, HL, tt and 1.5 V | ≤ 25 mW | 21.65 mW | | |
| model conversion gain against the chain, worst of codes 0, 6 and 15 in both ranges | ≤ 1.0 dB | 0.039 dB | 0.235 dB | ss_cold |
| model conversion gain, LP, at the trimmed code (own row) | ≥ 14 dB | 24.49 dB | 19.36 dB | ss_hot |
| control logic testbench around the model: failures / checks | 0 / ≥ 16 | 0 / 102 | | |
| control logic outputs unknown after reset | 0 | 0 | | |
| control logic after the OpenROAD flow: routing violations | 0 | 0 | | |
| setup slack, slow library (1.35 V, 125 C), 5 % derate | ≥ 0 ns | 1.563 ns | | |
| hold slack, fast library (1.65 V, -40 C), 5 % derate | ≥ 0 ns | 0.321 ns | | |
| LNA noise figure, LP, on the extracted LNA core alone (rxfe_core) | ≤ 3.0 dB | 1.56 dB | 2.44 dB | ss_hot |
| conversion gain, LP, with both cores extracted and the divider on lop and lon (rxfe_mixer_core) | ≥ 14 dB | 23.86 dB | 18.74 dB | ss_hot |

The receiver's rows (signoff/rxfe_rx.toml, SIGNOFF PASS in the same run) judge rxfe_rx with the LNA core extracted and the mixer core, the divider, the LO2 driver and the I/Q mixer as schematics. The mixer core is judged extracted by the front end's rows and its own configuration, because with it extracted the receiver's transients would take CI past its 30 minutes. The receiver's gain is the voltage gain from the available source voltage to the differential baseband, the worse of I and Q, at -40 dBm with the RF 16.1 MHz above the channel.

| Row | Limit | tt | Worst | Worst at |
|---|---|---|---|---|
| receiver gain, LP, to baseband | ≥ 24 dB | 31.67 dB | 27.25 dB | ss_hot |
| I/Q gain error at baseband (own row) | ≤ 0.25 dB | 0.017 dB | 0.017 dB | tt |
| I/Q phase error at the switch gates, LO 5089 and 5222 MHz (own row) | ≤ 2 deg | 0.04 deg | 0.16 deg | ss_hot, 5222 MHz |
| division, LO 5089 and 5222 MHz (own row) | exactly 8 | 8 | 8 | |
| lowest LO input that divides by 8 (own row) | ≤ -14 dBm | ≤ -20 dBm | ≤ -20 dBm | every corner |
| first IF swing a side at the switches, LP, -40 dBm (own row) | ≤ 0.25 V | 0.086 V | 0.139 V | ff_cold |
| first IF swing a side at the switches, HL, -25 dBm pair (own row) | ≤ 0.25 V | 0.121 V | 0.159 V | ss_cold |
| IF input with if2en low at 644 MHz, R (own row) | 900 to 1100 Ω | 990.5 Ω | 938.9 / 1066.2 Ω | ff_cold / ss_cold |
| IF input with if2en low at 644 MHz, C (own row) | 0.25 to 0.35 pF | 0.300 pF | 0.281 / 0.319 pF | ff_cold / ss_hot |
| LP conversion gain change with the divider on lop and lon (own row) | ≤ 0.2 dB | 0.055 dB | 0.122 dB | ss_hot |
| baseband settling after if2en rises (own row) | ≤ 100 ns | 48 ns | 56 ns | ss_hot |
| second IF current on vccif2, tt and 1.5 V (own row) | ≤ 2.2 mA | 1.82 mA | | |

The receiver draws 13.91 mW at tt in LP with the RF and LO on, which the specification's power rows do not judge because they hold rxfe_top. The largest switch on-resistance over the HL swing is 98 Ω (ss_hot). When if2en rises the first IF falls by 2.9 to 4.1 dB, more than the plan's 0.74 dB, because the hold capacitors' steps at the LO2 harmonics meet the IF tank's capacitance (note mixer2-if-loading). The HL range now shunts the first IF, so its conversion gain at code 6 is 3.46 dB at tt and at most 6.82 dB (ss_cold), which keeps the first IF inside the switches' swing with the largest test input (note hl-if-swing).

The largest test input is the two-tone pair at -25 dBm each (5750 and 5850 MHz) in LP, and in HL that pair and one tone at -9 dBm at 5796 MHz, each with the LO at -5 dBm. The vce bench applies every one of them at every corner. The range change is slew limited, because the error amplifier's first stage charges the 5 pF Miller capacitor, so the LNA current takes up to 526 ns to settle after the range pin changes.

The supply-ripple rows hold the IF sidebands from 20 mV of ripple at 9.2 MHz on vcclna and 18.4 MHz on vcc, read in one transient at -40 dBm. The mixer's RF input reaches Q3's base through 1.5 pF and 4 pF in series, and a 10 nH coil from the node between them to ground keeps the ripple that lna_out carries off the base (notes supply-ripple and mixer-input-supply-step). Before, the same case gave -16.8 dBc on vcclna in LP at tt. The LO amplitude and balance rows read the LO at the two switch bases of the drawn mixer core. Their balance limit of 2.5 dB leaves room for the LO buffer's own imbalance, 0.08 to 1.78 dB over the corners, which comes from its resistive tail (note lo-buffer-balance).

The drawn LNA core passes the kit's DRC and LVS, measures 548 x 375 µm and carries 2150 fF of extracted wiring capacitance in 480 capacitors. The drawn mixer core passes both, measures 203.2 x 259.8 µm and carries 522 fF. All four planted faults are caught: the shorted replica feed by itrim_hl, the open cascode collector via by LVS, a frame-length slip in rxfe_ctrl by ctrl_failures, and IF coils typed 51 nH for 15 nH by model_trimmed_gain. The CI run took 29 min 39 s on 8 cores, with the front end's configuration running beside the three others on five of the eight cores: 1736 s for rxfe.toml (1095 s for its rows and 641 s for its three faults, of which the IF-coil fault reruns the model bench at every corner), 14 s for rxfe_core.toml, 108 s for rxfe_mixer_core.toml and 1183 s for rxfe_rx.toml. The RF transients of the gain, ripple, model and receiver benches take 4 ps steps, which read 0.03 dB above 2 ps at tt (note ci-time). The stretch row that is missed is listed in `signoff/pending`, which CI prints.

The thinnest margins in that run are the IF sideband from ripple on vcc in LP at ss_cold (-41.3 dBc against -40 dBc), the span margin of the untrimmed current with mismatch (2.7% at ff_cold, sample 10), the largest collector-emitter voltage (1.53 V against 1.6 V at ss_cold, in the LO buffer), LP power (11.17 mW against 12 mW) and the range-change settling at ss_hot (526 ns against 600 ns), and in the receiver the IF input resistance with if2en low (938.9 Ω against 900 Ω at ff_cold). CI's time is the thinnest of all.

## Records

These runs are outside CI. Each names its make target and commit. Those on commit 1ec23bf and the strap records ran with the present circuit and both cores extracted. The others were made on 2026-12-24 with the extracted LNA core, the mixer and LO buffer as schematics with estimated wire loads and the former single 1.5 pF RF coupling capacitor, and were not run again after the mixer core was drawn. doc/datasheet.rst gives them in full.

LNA core straps (`make strap-trim` and `make strap-noise`, commit d018ece, the straps' effective resistance in series with the extracted netlist): Q1's current at code 6 falls 0.30% in LP and 0.40% in HL at tt, the trim keeps codes 7 and 7, and the LP noise figure at ss_hot is 2.440 dB against 2.428 dB with capacitance alone.

Largest collector-emitter voltage at the ff_wcs_cold crossing (`signoff sim benches/records.toml vce --corner ff_wcs_cold`, commit 1ec23bf): 1.53 V in the LO buffer (Q6, LP pair), against 1.57 V before the mixer core was drawn.

Supply ripple at 1 MHz on vcclna and 2 MHz on vcc (`make ripple-1mhz`, commit 1ec23bf, tt): The run with the window from IF period 32 read -35.4 dBc (vcclna) and -53.8 dBc (vcc) in LP and -51.7 and -48.7 dBc in HL. The LP vcclna figure is the carrier's first settling, a 2 % fall over the first 40 periods of the window that the fit of a 1 µs window cannot follow, so the target now opens the window at period 160. With the window from IF period 160 (commit 0c994ef), the sidebands lie at -70.1 dBc (vcclna) and -53.0 dBc (vcc) in LP, and at -48.7 and -48.5 dBc in HL, all under -40 dBc..

I/Q mixer alone at tt (`make mixer2-alone`, commit 6f76ea1, schematic, ideal 25 % phases at 644 MHz and a copy of the IF tank as the source): the baseband over the IF at the mixer's input is 0.838 for I and for Q, 0.0002 dB apart and 90.00 degrees in quadrature, and a switch measures at most 96.8 Ω from 0 to 0.5 V on its channel. The IF at the input is 0.267 of the tank's open-circuit voltage, and 0.439 with the phases held low in the run that note mixer2-if-loading names.

Absolute maximum RF input (`make vce-limit`, one tone at 5796 MHz at 1.6 V with the LO on, tt and ff_cold on commit 50c7680 and the ff_wcs_cold crossing on commit 9ff83a5, the same circuit): the first HBT reaches 1.6 V at -13.7 dBm in LP (Q2 at ff_wcs_cold, -10.7 dBm at tt) and at +1.4 dBm in HL (Q1 at ff_cold, +2.3 dBm at tt).

Compression at tt (`make compression`, LP on commit f5e9177, HL on commit d70cd4b with the HL shunt across the IF): the input 1 dB compression point is -32.5 dBm in LP (24.9 dB small-signal conversion gain) and -18.3 dBm in HL (3.85 dB). The LP sweep stops at -25 dBm and the HL sweep at -9 dBm. The same bench at codes 0 and 15 gives -29.7 and -35.0 dBm in LP (commit 9ff83a5) and -18.9 and -17.2 dBm in HL (`signoff sim benches/records.toml compression --corner tt --at rng=1 --at code=0,6,15`, commit d70cd4b). In HL the LNA and Q3, not the IF, now set the compression.

Model compression at tt (`make model-compression`, commit d70cd4b): -33.75 dBm in LP and -16.90 dBm in HL at code 6, 1.3 dB below and 1.4 dB above the chain's. Over the codes the model's compression moves from -30.25 to -37.90 dBm in LP and from -22.75 to -10.70 dBm in HL, so in HL it lies 3.9 dB below the chain's at code 0 and 6.5 dB above it at code 15. The HL intercept's slope over the codes is fitted from two levels of the mixer alone, which no longer clips in HL, and no row holds the model's compression.

Production trim over 100 000 model samples at tt (`make model-trim` steps on commit e58ba65, whose LNA current parameters the file regenerated after the HL shunt keeps to 10 nA, the DAC's spread fitted to 30 mismatch samples of the trim bench): the worst error after trim is 2.14% in LP and 2.10% in HL, and the untrimmed error at code 6 reaches 22.9%.

Mixer noise figure at tt, an estimate from .noise with the switching pair frozen (`make mixer-noise`, commit 1ec23bf, the mixer and LO buffer as schematics without wire loads, with the two-capacitor RF input): 6.60 dB DSB and 9.76 dB SSB in LP, 9.46 and 12.58 dB in HL, from a 50 Ω source at the RF port. Noise from the LO buffer entering at the switch bases leads it (note mixer-noise-lo-buffer).

Production trim over 300 fixed-seed samples at tt (`make trim-mc`, commit 72f5cb8): every sample converged. The worst error after trim is 1.89% in LP (sample 167) and 1.87% in HL (sample 108), the least span margin 4.1% (sample 239), and the untrimmed error at code 6 reaches 17.6% (sample 239), above 6% in 125 samples.

Held codes over temperature at tt (`make temp-sweep`, commit 72f5cb8): the codes found at 27 C and 1.5 V are 7 in both ranges, and the LNA current stays between 3.019 and 3.028 mA in LP and between 7.970 and 7.982 mA in HL from -40 to 85 C, at most 0.93% from its target.

Supply to LNA current at tt (`make supply-transfer`, commit 72f5cb8): 0.10 mA/V in LP and 0.31 mA/V in HL at 1 kHz, 0.91 and 1.41 mA/V at 10 MHz, and 1.86 and 1.93 mA/V at 1 GHz, where the wiring capacitance of the core dominates.

Operating point at tt (`make operating-point`, commit 1ec23bf): Q1's emitter current is 2.93 mA in LP and 7.74 mA in HL. The LO buffer's tail splits 50.2% to Q6 when quiescent and swings from 0.2% to 99.6% over an LO period with -5 dBm available.

Crossings (`make crossings`, every block's shortest bench at each crossing, extracted core). The gain, S11, NF, IIP3 and trim columns come from commit 72f5cb8, whose circuit differs from today's only in the 2 pF ground of o1b, and the four corners of the CI run give the same figures of those kinds as before that change. The VCE column comes from the vce bench with the largest test input of each range on commit 9ff83a5, and the phase margin, supply-step and range-change columns from `signoff sim benches/records.toml supply_step bias_loop range_step --corner C` on commit 098046c. The crossings were not run again after the HL shunt across the first IF was added, which moves the HL IIP3 at tt from 6.97 to 6.91 dBm and leaves the LP figures within 0.03 dB. Every row holds at every crossing.

| Crossing | Process, passives | Supply, temperature | Gain, worst edge | S11 LP / HL | NF | IIP3 HL | VCE max | PM | Step peak / settle | Range change | Trim error LP / HL |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low | ff, bcs | 1.4 V, 85 C | 19.71 dB | -12.6 / -22.1 dB | 1.86 dB | 7.7 dBm | 1.39 V | 73.6 deg | 8.8% / 32 ns | 256 ns | 0.06 / 1.66% |
| ss_bcs_cold | ss HBT, bcs | 1.4 V, -40 C | 26.40 dB | -15.6 / -20.6 dB | 1.06 dB | 3.4 dBm | 1.50 V | 69.2 deg | 18.5% / 96 ns | 214 ns | 2.43 / 1.04% |
| ss_bcs_hot | ss HBT, bcs | 1.4 V, 85 C | 18.29 dB | -12.6 / -20.6 dB | 2.25 dB | 4.2 dBm | 1.42 V | 83.9 deg | 8.7% / 32 ns | 331 ns | 2.12 / 1.73% |
| ff_wcs_cold | ff HBT, wcs | 1.6 V, -40 C | 30.97 dB | -16.7 / -15.7 dB | 0.87 dB | 5.8 dBm | 1.57 V | 64.1 deg | 13.2% / 164 ns | 318 ns | 0.26 / 0.16% |
| ff_hot_high | ff, bcs | 1.6 V, 85 C | 20.18 dB | -12.7 / -21.7 dB | 1.84 dB | 9.7 dBm | 1.39 V | 71.1 deg | 8.7% / 32 ns | 236 ns | 1.52 / 0.08% |

The untrimmed error at code 6 read 6.07% at ss_bcs_cold on commit 72f5cb8, a stretch figure that gates nothing.

## Getting started

The project needs `signoff`, the sign-off command installed on the design machines. It judges every row against the specification's limits, and only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice 45, Icarus Verilog, GNU make, Python 3 with the packages of requirements.txt (klayout among them, for the layout scripts), OpenROAD, Yosys and the OpenROAD flow scripts (under `$FLOW_HOME`, default `/opt/orfs/flow`) for the control logic, and the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`).

On a fresh machine two commands do all the set-up:

```
make chain    # the whole chain in LP at typical, prints conv_gain_db
make test     # installs the Python packages of requirements.txt and runs the tests
```

`make receiver` runs the whole receiver to baseband in LP at typical, `make signoff` runs the whole sign-off, and `.ci/run` is what CI runs.

## Blocks

Every block is a hand-written SPICE subcircuit built from npn13G2, rsil, rppd and cap_cmim, with sg13_lv MOS as switches. Coils are a lumped model (Q = 10 at the design frequency and 27 C, 3900 ppm/K on the series resistance) outside the drawn cores.

| Block | File | Contents |
|---|---|---|
| LNA | ip/rxfe_lna.spice | 9.6 pF DC block, Q1 (ten npn13G2 of Nx = 4), cascode Q2 with its base decoupled near vcc, 8 kΩ base feed, Cex with 380 fF switched in for HL, 180 Ω load de-Q with a PMOS-switched 12 Ω HL branch |
| Bias cell | ip/rxfe_bias.spice | reference mirror, 4-bit trim array, replica of Q1 with its 80 kΩ N x R_F feed and the rsil copy of the Ls loss, two-stage NPN error amplifier, LO buffer bias |
| LNA core | ip/rxfe_lna_core.spice | rxfe_lna and rxfe_bias, the drawn cell (layout/rxfe_lna_core.py) |
| Mixer | ip/rxfe_mixer.spice | RF coupling through 1.5 pF and 4 pF in series, whose middle node rfsh the shunt coil holds at ground below the RF band, six Q3 legs with 60 Ω of rsil each that an NMOS shorts in LP, switching pair, LO coupling, IF tank capacitors, the IF common-mode feed with a second branch in HL, and a PMOS-switched shunt across the IF in HL |
| LO buffer | ip/rxfe_lobuf.spice | DC block, 50 Ω termination, pair with unequal loads for amplitude balance |
| Mixer core | ip/rxfe_mixer_core.spice | rxfe_mixer and rxfe_lobuf, the drawn cell (layout/rxfe_mixer_core.py) |
| Coil | ip/rxfe_coil.spice | lumped coil model |
| Front end | ip/rxfe_top.spice | the two cores with Lg 1.35 nH, Ls 0.22 nH, Lload 0.7 nH, the 10 nH shunt coil Lrf at the mixer input and two 15 nH IF coils, with lop and lon brought out |
| Divider | ip/rxfe_div8.spice | three CML divide-by-2 stages of NMOS master-slave latches with rppd loads (0.35, 0.15 and 0.10 mA a latch), tails from an NMOS mirror fed by copies of the reference, the first clock pair coupled to lop and lon by 30 fF each |
| LO2 driver | ip/rxfe_lo2.spice | AC-coupled self-biased inverters from CML to CMOS, four 25 % phases from NOR gates of adjacent 50 % phases, gate drivers skewed to leave a gap between phases |
| I/Q mixer | ip/rxfe_mixer2.spice | 5 pF coupling capacitors, 2 x 500 Ω termination to vcm2 with 0.24 pF across the input, eight NMOS switches of 10 µm, 6 pF hold capacitors, vcm2 at 0.25 V from a reference copy into rppd |
| Receiver | ip/rxfe_rx.spice | rxfe_top with rxfe_div8, rxfe_lo2 and rxfe_mixer2 on their own supply |
| Control | rtl/rxfe_ctrl.sv | one trim code for each range, serial port that loads a frame of exactly five bits, reset to code 6 |
| Model | model/rxfe_model.sv | real-number model: LNA current, supply current, conversion gain, LNA intercept and noise figure for each range and code, IF amplitude against input level |

### Pins of rxfe_top

| Pin | Direction | Function |
|---|---|---|
| vcclna | supply | LNA supply through Lload, 1.4 to 1.6 V |
| vcc | supply | all other blocks, 1.4 to 1.6 V |
| gnd | supply | ground |
| rfin | input | RF input, 50 Ω, DC blocked inside |
| loin | input | LO input, 50 Ω, DC blocked inside, -5 dBm |
| ifp, ifn | output | 644 MHz IF into 1 kΩ ∥ 0.3 pF differential |
| iref | input | 50 µA reference current fed from vcc |
| range | input | low for LP, vcc for HL |
| trim3 to trim0 | input | trim code at CMOS levels, from rxfe_ctrl |

### Pins of rxfe_rx

rxfe_rx has the pins of rxfe_top and these.

| Pin | Direction | Function |
|---|---|---|
| vccif2 | supply | divider, LO2 driver and I/Q mixer, 1.4 to 1.6 V, whose current the tester reads |
| if2en | input | vcc runs the second IF, low leaves it off with the switches open |
| bbip, bbin | output | I baseband, differential, common mode near 0.25 V, into 10 kΩ ∥ 1 pF |
| bbqp, bbqn | output | Q baseband, the same |

## Input device sizing

The input device is sized by current density. `make density` sweeps one npn13G2 emitter (0.07 x 0.9 µm) over collector current at 5.8 GHz with `.sp` and noise, and prints NFmin, the maximum available gain and fT at each corner, then runs lna_sp (S11 and Zin) and lna_iip3 of the chosen network at all four corners. The sweep of 2026-12-24 (`python3 scripts/density.py --corner tt ss_cold ss_hot ff_cold`, schematic device, doc/density.png) gave:

| Corner | Least NFmin at | NFmin | Peak fT at | Peak fT |
|---|---|---|---|---|
| tt | 86.6 µA/unit | 0.30 dB | 2310 µA/unit | 331 GHz |
| ss_cold | 75.8 µA/unit | 0.34 dB | 2207 µA/unit | 314 GHz |
| ss_hot | 71.0 µA/unit | 0.46 dB | 1826 µA/unit | 236 GHz |
| ff_cold | 91.4 µA/unit | 0.18 dB | 2500 µA/unit | 476 GHz |

NFmin stays within 0.05 dB of its least value from 28 to 215 µA per unit at typical. Q1 therefore uses 40 emitter units, with LP at 75 µA per unit (3.0 mA) inside the flat region at every corner, and HL at 200 µA per unit (8.0 mA), below 80% of the density of peak fT at the slowest corner (1460 µA per unit at ss_hot). The plot marks both chosen biases, and the same run gives these figures there:

| Corner | NFmin at 75 µA/unit (1.19 mA/µm², LP) | fT at 75 µA/unit | NFmin at 200 µA/unit (3.17 mA/µm², HL) | fT at 200 µA/unit |
|---|---|---|---|---|
| tt | 0.30 dB | 76 GHz | 0.34 dB | 151 GHz |
| ss_cold | 0.34 dB | 83 GHz | 0.40 dB | 160 GHz |
| ss_hot | 0.46 dB | 56 GHz | 0.53 dB | 112 GHz |
| ff_cold | 0.18 dB | 111 GHz | 0.20 dB | 220 GHz |

## Bias and trim

The replica (four npn13G2 of Nx = 1, a tenth of Q1) sits in an rppd string from vcc. A two-stage NPN error amplifier compares its drop with the drop of the trimmed reference current in a matched rppd and drives vb, the common base node, so the amplifier and not the reference supplies every base current. Q1 is fed from vb through 8 kΩ and the replica through 80 kΩ, so both base-feed drops follow beta. The HL range compares a tap at 3/8 of the replica string, so the range ratio rests on resistor matching, and a PMOS shorts the rest of the string in HL to keep the replica out of saturation at 1.4 V.

The amplifier is built so that a supply edge is common mode. Its first-stage tails are resistors from the replica's emitter level and its loads 1.6 times as large, so the first-stage outputs move a fifth of a supply step. The unused output o1b is held at AC ground, the second stage runs at 400 µA, and the vb load is fed from vcc through a 2.5 kΩ and 20 pF low-pass. The dominant pole is set by a 5 pF Miller capacitor, and 0.5 pF across the replica feed removes the pole of that feed with the replica's Miller capacitance.

The reference current into the trim array is I_unit x (24 + code), with code 6 as nominal and reset value. At 27 C and 1.5 V, the tester selects LP, writes each code 0 to 15, reads the vcclna current and keeps the code nearest 3.0 mA. It then does the same in HL against 8.0 mA. Both codes are held in rxfe_ctrl over temperature and supply, and the range pin selects which one drives trim3 to trim0. The trim bench repeats this at each corner's process and mismatch sample.

## Benches

Every bench of `signoff/rxfe.toml` runs on both extracted cores, the LNA core and the mixer core, with the coils as lumped models.

| Bench | Kind | Figures |
|---|---|---|
| chain_lp | deck | conv_gain_db, the 644 MHz bin over IF periods 32 to 40, after the mixer input has settled |
| band | deck | conv_gain_db at 5742 MHz (LO 5104, IF 638) and 5850 MHz (LO 5200, IF 650) |
| lna_sp | deck | s11_lp_db, s11_hl_db, mu_lp_min, mu_hl_min, Zin at 5.8 GHz |
| lna_noise | deck | nf_db, with a noiseless source and a 290 K reference |
| lna_iip3 | deck | iip3_dbm from -30 and -25 dBm per tone, vce_q2_min_v |
| trim | command (benches/trim.py) | error_lp_pct, error_hl_pct, span_margin_pct, untrimmed_pct, codes, base current and feed drops |
| vce | deck with post script | vce_max_v over every HBT group, the largest test input of each range (three transients), and the range, input and group of the worst |
| bias_loop | deck | pm_deg by Tian's method, broken between vb and vbr |
| supply_step | deck with post script | peak_pct and settle_ns of the vcclna current through a 0.2 V supply step in 1 ns, each level held 3 µs |
| range_step | deck with post script | settle_ns of the vcclna current after the range pin rises and falls, each range held 3 µs |
| power | deck | power_lp_mw, power_hl_mw from a transient with the LO on |
| supply_ripple | deck with post script | vcclna_dbc and vcc_dbc, the larger IF sideband against the carrier from 20 mV of ripple at 644/70 MHz on vcclna and 644/35 MHz on vcc in one transient at -40 dBm. The IF's complex envelope over each of 70 IF periods from period 32 is fitted, in its logarithm, by a cubic drift beside the ripple's harmonics, so the settling carrier does not read as a sideband |
| lo_drive | deck with post script | lo_b4_mv, lo_b5_mv, lo_min_mv, lo_balance_db and the phase error from 180 degrees of the LO at the switch bases, LP at -40 dBm |
| ctrl_reset | command (Icarus) | unknown_outputs |
| model | command (benches/model.py) | gain_error_db, the worst difference between the model and the chain at codes 0, 6 and 15 in both ranges, and the model's figures at the reset and trimmed codes |
| ctrl_bench | command (Icarus) | failures and checks of the production trim through the serial port around the model |
| ctrl_flow | command (OpenROAD flow) | drc_violations, setup_slack_ns at the slow corner, hold_slack_ns at the fast corner |

The decks that probe the cores' inner nets (vce, lna_iip3, bias_loop, lo_drive) place the LNA core themselves and include `benches/frontend.inc` for the rest of rxfe_top, because signoff maps inner nets to the extracted netlist only behind an instance in the deck. The measurements are in benches/meas/ and benches/*.py, and each has known-answer tests under tests/.

`signoff/rxfe_core.toml` judges the drawn LNA core alone: the kit's DRC, LVS against the core's schematic, extraction, and the LP noise figure on the extracted core at every corner.

`signoff/rxfe_mixer_core.toml` judges the drawn mixer core: DRC, LVS and extraction of the cell, and the LP conversion gain with both cores extracted at every corner. Its bench chain_lp runs benches/core_chain.sp, the drive of chain_lp with the running divider on lop and lon.

`signoff/rxfe_rx.toml` judges the receiver, with both cores extracted and the second IF's blocks as schematics. Its decks include benches/receiver.inc, which places rxfe_rx with the baseband loads and a supply of its own on vccif2. The divider's symmetric state is an exact solution of a noiseless transient, so every bench that holds the divider puts a seeded random current of 1 µA rms across the master outputs of each stage, as device noise does in silicon.

| Bench | Kind | Figures |
|---|---|---|
| rx_bb | deck with post script | LP at -40 dBm, RF 5812.1 MHz and LO 5152 MHz, one transient of 160 ns read over two baseband periods of 62.1 ns: gain of I and Q from the available source voltage to the differential baseband (conv_gain_db is the worse), the I/Q gain and phase errors, the first IF's gain and swing at the switches, the vccif2 current and the receiver's total power |
| if_swing | deck with post script | HL with the two-tone pair at -25 dBm each: the largest swing of each side of the first IF at the switches, and the largest on-resistance of a switch over that swing from a DC sweep of a replica |
| lo2_short | deck with post script | the LO buffer, divider and LO2 driver loaded by the switch gates and the first mixer's switching pair, at LO 5089 and 5222 MHz: division, phase error at the gates, duty cycle of each phase, the lowest LO level that divides by 8, and the vccif2 current |
| if_load | deck | parallel resistance and capacitance of the IF input with the phases low at 644 MHz, and vcm2 |
| div_load | deck with post script | LP conversion gain of rxfe_top with the running divider on lop and lon and without it, and the difference |
| if2en_step | deck with post script | the first IF before and after if2en rises at 40 ns, and the time for the baseband envelope to stay within 3 % of its final level |

Longer records run outside CI from `benches/records.toml`, which adds the crossings as corners: `make compression`, `make crossings`, `make supply-transfer`, `make operating-point`, `make trim-mc`, `make temp-sweep`, `make mixer-noise`, `make vce-limit`, `make mixer2-alone`, `make ripple-1mhz`, `make strap-trim` and `make strap-noise`. The model's records are `make model-compression` and `make model-trim`, and `make model-params` refreshes model/params_tt.txt, the typical corner's parameter file that ctrl_bench reads. `make gain-plot` draws doc/gain_band_temp.png, and `make bench-times` prints the wall time of each bench of the last sign-off run.

## Model

The model bench takes its parameters at each corner from block runs on the extracted core, never from the chain that it is compared with. An AC and noise sweep of the LNA over every code of both ranges gives the open-circuit gain, output impedance and noise figure, an operating-point sweep gives the vcclna current of every code (at the corner, and at 27 C and 1.5 V for the trim), and two-tone runs at codes 0, 6 and 15 give the LNA intercept. The mixer with the LO buffer is driven by the LNA's Norton equivalent, a current source into a copy of the load coil and the rest of the output admittance, at codes 0, 6 and 15 of both ranges, each with that code's bias voltages and Norton equivalent, at the chain's level and 8 dB more. Q3 is biased from vb, so the mixer's current follows the code as Q1's does. The model gives the conversion gain as the LNA's gain times the mixer's, each stage limited by a smooth law with the third-order term of its intercept. The figures of other codes follow the code's LNA current by slopes fitted over the codes: the LNA's gain, intercept and noise figure, the mixer's gain and intercept, and the supply current outside the LNA. The mixer's intercept stays flat over the codes where the larger level clips the IF (note model-codes). The bench runs the chain at codes 0, 6 and 15 in both ranges, prints the worst gain difference, and prints the model's figures at the codes that the production trim keeps.

## Layout

The LNA core is drawn by `layout/rxfe_lna_core.py` (`make layout`), a klayout.db script that reads the core's three netlists and places the PDK's npn13G2 cells and PCells one at a time, so the drawing follows every change of size or device. The GDS is built in CI and never committed. The LNA's RF devices form one block: Q1 and the four replica units interleaved in one row with dummies at both ends, an emitter strap of Metal4 and Metal5 with TopMetal1 over the Q1 units and a base strap of Metal5 and TopMetal1 2 µm wide, both fed at their centre, the cascode directly above with a short collector strap, and Cex, the HL capacitance, the base feed and the DC block at the input end. The bias cell follows in rows with one channel of tracks above and below each row: the replica string beside the reference resistor in one orientation, the error amplifier's input pairs in ABBA order, and the trim units with their degeneration and switches in a row. Every port is labelled on Metal3 in the top cell, and every inner net of the bias cell carries a label with its flattened name, so the extracted netlist keeps the schematic's names.

![Layout of rxfe_lna_core](doc/layout.png)

The script prints each strap's resistance from its drawn widths and the kit's typical sheet resistance (0.088 Ω/sq on Metal2 to Metal5 and 0.018 Ω/sq on TopMetal1): the emitter strap has 0.328 Ω from the feed to the farthest emitter and drops 0.715 mV at 8 mA, and the base strap 0.539 Ω. A capacitance-only extraction leaves both out, so `make strap-trim` and `make strap-noise` add their effective resistances in series with the extracted netlist (scripts/strap_netlist.py) and rerun the trim and the noise figure.

The mixer core is drawn by `layout/rxfe_mixer_core.py`, which names each device and wire by coordinates and shares only the kit helpers of `layout/kitdraw.py` with the LNA core's script. The right half is drawn once and mirrored about the switching pair's centre line: the switching pair, the six Q3 legs with their rsil and shorting NMOS, the LO coupling capacitors and base feeds, the HL shunt, the IF tank capacitors and the LO buffer's pair, whose collectors reach the switch bases over LO lines of equal length. The two RF coupling capacitors stand below the left legs. Every port is labelled, and so are the inner nets that benches probe (xmixer_tail, xmixer_b4, xmixer_b5, xmixer_q3b, xlobuf_emit). tests/test_mixer_core_layout.py holds the mirrored groups and the LO line lengths.

![Layout of rxfe_mixer_core](doc/layout_mixer_core.png)

Substrate ties are placed so that every part of an N+ area outside a well lies within 20 µm of one (LU.b), and wide lines keep the wide-line spaces: 0.22 µm on Metal1 wider than 0.3 µm and 0.24 µm on Metal2 to Metal5 wider than 0.39 µm over a run above 1 µm, 0.6 µm where width and run pass 10 µm, and 5 µm on TopMetal2 wider than 5 µm over a run above 50 µm. The drawing script checks these spaces before it writes the GDS. Besides the PDK's DRC, `layout/rule_margins.py` measures both rules on each drawn core and prints the margins in CI.
