# First IF swing in HL

The second mixer's NMOS switches open at the crest once the first IF swings more than about 0.25 V a side, so the IF must stay within that swing in HL with the two-tone pair at -25 dBm each (5.75 and 5.85 GHz, LO at -5 dBm). The HL conversion gain at code 6 was 13.2 dB at tt, 15.4 dB at ss_cold, 9.6 dB at ss_hot and 15.2 dB at ff_cold (CI run of commit 098046c, chain_lp in HL). A linear estimate from 15.4 dB gives 0.47 V a side at ss_cold, and the transient below, where the conducting switch already clips part of it, gave up to 0.43 V at ff_cold.

The swing was measured with a testbench that is not kept: the hl_pair case of the vce testbench at the corner's own supply, rxfe_top with the IF load of the bench harness, HL and code 6, a 30 ns transient, and the largest deviation of v(ifp) and of v(ifn) from their own mean over 10 to 30 ns (two beat periods of the pair). The LNA core is the extracted layout and the mixer and LO buffer are schematics. Each corner was run as `signoff sim build/work/ifswing.toml ifswing --corner C` from a scratch configuration that includes signoff/rxfe.toml and adds that deck.

## Cause

The IF tank is loaded by the 1 kΩ bench load and the coil losses alone in both ranges, about 550 Ω differential, and HL runs the mixer at about twice the LP current. The mixer current must stay, because it holds the mixer out of compression. Two parts of the swing do not follow the gain. The rectified mixer current rises with the envelope of the pair and pulls ifc down through its feed resistors at the 100 MHz beat, which puts about 50 mV of common-mode dip on both IF nodes at ss_cold. The LO also appears at the IF nodes (17 mV a side at 5.15 GHz). The differential IF part must therefore stay near 0.19 V a side, which needs about 7 dB of gain at ss_cold and not the 10 dB first estimated.

## Fix

A shunt across the IF is connected in HL only: 50 Ω of rppd from each IF node to the centre, where an sg13_lv_pmos of 12 µm joins the two halves, with its gate on the mixer's rangeb. An NMOS would not turn on, because the IF sits about 0.27 V below vcc. The PMOS sits at the centre of the shunt, so its source and drain move symmetrically about a fixed common mode and its channel stays linear over the swing. Its on-resistance (about 190 Ω at tt, 250 Ω at ss_cold and 120 Ω at ff_cold) makes most of the shunt, so the HL gain falls most at tt and least at ss_cold.

The switch is off in LP, but its gate overlap capacitance still loads ifp and ifn and detunes the LP tank. An 80 µm switch with 140 Ω halves cost 0.040 dB of LP gain at tt, and removing the junction areas of the 12 µm switch changed nothing, so the overlap capacitance sets the loss. The switch was narrowed to 20, 16 and then 12 µm, with the rppd halves shortened each time to hold ss_cold within 0.25 V, and the LP loss at tt fell to 0.0066, 0.005 and 0.004 dB. The tank capacitors cannot be trimmed to win that back without changing the lines that the planted IF tank fault patches.

## Results

IF swing, largest deviation from the mean, ifp / ifn, HL, code 6, two-tone pair (scratch testbench above, extracted LNA core, schematic mixer; before on commit 9a6c665, after on commit d9caaf0):

| Corner | Supply | Before (V) | After (V) |
|---|---|---|---|
| tt | 1.5 V | 0.323 / 0.321 | 0.172 / 0.171 |
| ss_cold | 1.4 V | 0.384 / 0.391 | 0.226 / 0.234 |
| ss_hot | 1.4 V | 0.229 / 0.231 | 0.143 / 0.147 |
| ff_cold | 1.6 V | 0.426 / 0.418 | 0.189 / 0.186 |

At code 15 the same testbench gives 0.262 / 0.268 V at ss_cold and 0.226 / 0.221 V at ff_cold (commit d9caaf0), so the highest trim code still opens the second mixer's switches at ss_cold.

HL small-signal conversion gain at code 6 after the change (`signoff sim signoff/rxfe.toml chain_lp --corner C --at rng=1`, commit d9caaf0, extracted LNA core, schematic mixer): 3.85 dB at tt, 7.24 dB at ss_cold, 3.08 dB at ss_hot and 3.85 dB at ff_cold. The model bench at tt (commit d9caaf0) gives the chain 2.02, 3.85 and 5.97 dB at codes 0, 6 and 15.

Figures at tt unless named, after the change (commit d9caaf0 unless named, extracted LNA core, schematic mixer). The LP band edge at ss_hot, the worst point of the band row, loses 0.027 dB with the switch in place, more than the 0.004 dB at tt, and the cause of the larger loss there was not traced.

| Figure | Before | After |
|---|---|---|
| chain_lp conv_gain_db | 24.930 dB (9a6c665) | 24.926 dB |
| band at 638 / 650 MHz IF | 24.661 / 25.120 dB (9a6c665) | 24.663 / 25.109 dB |
| band at 638 / 650 MHz IF, ss_hot | 19.95 / 19.747 dB (9a6c665) | 19.93 / 19.72 dB |
| lna_iip3 iip3_dbm, HL | 6.969 dBm (9a6c665) | 6.913 dBm |
| vce_max_v, 1.6 V | 1.4631 V (9a6c665) | 1.4631 V |
| vce_max_hl_tone_v, 1.6 V | 1.4287 V (9a6c665) | 1.4237 V |
| vce_max_v at ff_cold, 1.6 V | 1.52 V (CI run of 098046c) | 1.522 V |
| range_step settle_ns | 267 ns (CI run of 098046c) | 267.4 ns |
| power_lp_mw / power_hl_mw | 11.18 / 21.66 mW (CI run of 098046c) | 11.176 / 21.656 mW |
| model gain_error_db | 0.077 dB (CI run of 098046c) | 0.0204 dB |
| model trimmed_lp_gain_db | 25.30 dB (CI run of 098046c) | 25.294 dB |
| ctrl_bench failures / checks | 0 / 102 | 0 / 102 (commit 94bb8d9) |

Compression at tt (`make compression`, commit 94bb8d9): -32.49 dBm in LP (24.93 dB small-signal gain) and -18.26 dBm in HL (3.85 dB), against -32.48 and -18.88 dBm before. The HL point rises by only 0.6 dB, because the LNA and Q3, and not the IF, now set HL compression.

In the receiver the running second mixer loads the first IF (note mixer2-if-loading), so the swing at the switches is smaller than with the bench load. The if_swing bench of the receiver gives 0.183 V at ss_cold and code 15 (`signoff sim signoff/rxfe_rx.toml if_swing --corner ss_cold --at code=15` on commit c4ed779, extracted LNA core, schematic second IF), within the 0.25 V that the switches need. The 0.268 V above is the first IF with if2en low, when the switches are open.
