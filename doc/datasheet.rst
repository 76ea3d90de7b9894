nisrxfrontend datasheet
=======================

nisrxfrontend is the receiver front end of a 5.8 GHz ISM sensor radio on IHP SG13G2. An inductively degenerated cascode LNA drives a single-balanced bipolar mixer whose LC load is tuned to a 644 MHz IF. A differential-pair LO buffer drives the switching pair from a single-ended 5152 MHz LO, and a bias cell holds an HBT replica of the LNA's input device at a current set by a reference current, a 4-bit production trim code and a range pin. The low-power range (LP) runs the LNA at 3.0 mA for gain and noise, and the high-linearity range (HL) at 8.0 mA with less LNA gain for a higher intercept. The control logic rxfe_ctrl holds one trim code for each range and loads it through a serial port.

The LNA with the bias cell (rxfe_lna_core) and the mixer with the LO buffer (rxfe_mixer_core) are drawn and extracted, and the coils are lumped models. A real-number SystemVerilog model (model/rxfe_model.sv) carries the conversion gain, the supply current, the LNA intercept and the noise figure for each range and trim code.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - vcclna
     - supply
     - LNA supply through the 0.7 nH load coil, 1.4 to 1.6 V
   * - vcc
     - supply
     - bias cell, mixer, LO buffer and control logic, 1.4 to 1.6 V
   * - gnd
     - supply
     - ground
   * - rfin
     - input
     - RF input, 50 Ω, DC blocked inside
   * - loin
     - input
     - LO input, 50 Ω, DC blocked inside
   * - ifp, ifn
     - output
     - differential IF at 644 MHz
   * - iref
     - input
     - 50 µA reference current, sourced from vcc
   * - range
     - input
     - low for LP, high for HL (from the same pin of rxfe_ctrl as range_sel)
   * - trim3 to trim0
     - input
     - trim code at CMOS levels, driven by rxfe_ctrl
   * - sclk, sdata, sload
     - input
     - serial port of rxfe_ctrl
   * - rst_n
     - input
     - asynchronous reset of rxfe_ctrl, active low, sets both codes to 6


The receiver rxfe_rx adds these pins to those above.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - vccif2
     - supply
     - divider, LO2 driver and I/Q mixer, 1.4 to 1.6 V
   * - if2en
     - input
     - high runs the second IF, low leaves it off with the mixer's switches open, so that ifp and ifn are the first-IF outputs
   * - bbip, bbin
     - output
     - I baseband, differential, common mode near 0.25 V, into 10 kΩ ∥ 1 pF
   * - bbqp, bbqn
     - output
     - Q baseband, the same

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Condition
     - Value
   * - supplies vcc and vcclna
     - 1.4 to 1.6 V, 1.5 V typical
   * - temperature
     - -40 to 85 °C
   * - RF input
     - 5725 to 5875 MHz, -40 dBm nominal, from 50 Ω
   * - LO input
     - 5152 MHz (5104 to 5200 MHz over the band), -5 dBm available from 50 Ω
   * - IF load
     - 1 kΩ in parallel with 0.3 pF, differential
   * - external coils
     - Lg 1.35 nH, Ls 0.22 nH, Lload 0.7 nH and two 15 nH IF coils, Q of 10
   * - serial clock
     - sclk period at least 20 ns

Production trim
---------------

The trim is run at 27 °C and 1.5 V, with the RF and LO inputs quiet.

1. Hold rst_n low, then release it. Both held codes are 6.
2. Set range low (LP). For each code from 0 to 15, write the code to the LP register and read the current into vcclna.
3. Keep the code whose current lies nearest 3.0 mA and write it to the LP register.
4. Set range high (HL) and repeat steps 2 and 3 with the HL register against 8.0 mA.

A frame is five sdata bits, sampled on the rising edges of sclk: the address bit first (0 for LP, 1 for HL), then the code with its most significant bit first. A rising edge of sload after exactly five bits loads the code into the addressed register. A frame of any other length, or a second sload with no new bits, changes neither register. sclk must be low while sload rises, with at least 10 ns from the last rising edge of sclk to the rising edge of sload and from there to the next rising edge of sclk. The range pin selects which held code drives trim3 to trim0, and both codes are held over temperature and supply.

At typical the trim keeps code 7 in both ranges, for 3.019 mA in LP and 7.965 mA in HL (trim bench and model bench, extracted core).

Range change
------------

The range pin selects the held code and switches the LNA between 3.0 and 8.0 mA. The bias loop's error amplifier then slews its 5 pF Miller capacitor with a first-stage tail of 7 to 10 µA, so the LNA current settles within 2% of its new value in at most 600 ns after either edge (row range_step_settle). The slowest change in the CI run is 526 ns, from LP to HL at ss_hot, and at tt the current settles in 215 ns (LP to HL) and 267 ns (HL to LP) with no overshoot. A receiver that changes range must wait this long before it uses the IF.

Second IF
---------

The receiver rxfe_rx is a sliding-IF receiver. With the first LO at 8/9 of the RF, the divide-by-8 of the first LO (rxfe_div8) gives the second LO in quadrature at 636 to 653 MHz, and the LO2 driver (rxfe_lo2) turns its I and Q outputs into four 25 % phases at CMOS levels. The passive I/Q mixer (rxfe_mixer2) takes the first IF through 5 pF coupling capacitors onto a 2 x 500 Ω termination to vcm2 (0.25 V from a reference copy into rppd), and its eight NMOS switches sample it onto 6 pF hold capacitors at bbip, bbin, bbqp and bbqn. The divider's tails and the vcm2 current are copies of the reference current. The second IF runs from vccif2.

With if2en low the divider and driver draw only leakage, the phases are low, and the termination presents the specification's IF load, 1 kΩ ∥ 0.3 pF within ±10 % and ±0.05 pF at every corner. The first IF's rows hold on that load. With if2en high the running switches load the first IF by 2.9 to 4.1 dB more than the termination alone, because the hold capacitors' steps at the LO2 harmonics meet the IF tank's capacitance. The baseband settles within 56 ns of if2en rising, the divider's start included.

The receiver's figure is the voltage gain from the available source voltage (half the open-circuit voltage of the 50 Ω source) to the differential baseband, the worse of I and Q, with the RF at 5812.1 MHz, the LO at 5152 MHz and the baseband at 16.1 MHz. Every figure below comes from the CI run named under Results, with the LNA core extracted and the other blocks as schematics (signoff/rxfe_rx.toml).

.. list-table::
   :header-rows: 1
   :widths: 30 11 10 10 10 10 19

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Bench
   * - receiver gain, LP, -40 dBm, worse of I and Q (dB)
     - ≥ 24
     - 31.67
     - 35.05
     - 27.25
     - 35.90
     - rx_bb
   * - I/Q gain error at baseband (dB)
     - ≤ 0.25
     - 0.017
     - 0.014
     - 0.011
     - 0.017
     - rx_bb
   * - I/Q phase error at baseband (deg)
     - printed
     - 0.08
     - 0.19
     - 0.05
     - 0.12
     - rx_bb
   * - first IF at the switches, LP, -40 dBm, largest swing a side (V)
     - ≤ 0.25
     - 0.086
     - 0.124
     - 0.055
     - 0.139
     - rx_bb
   * - first IF at the switches, HL, -25 dBm pair, largest swing a side (V)
     - ≤ 0.25
     - 0.121
     - 0.159
     - 0.099
     - 0.131
     - if_swing
   * - largest switch on-resistance over that swing (Ω)
     - printed
     - 70
     - 93
     - 98
     - 55
     - if_swing
   * - second IF current on vccif2 (mA)
     - ≤ 2.2 at tt
     - 1.82
     - 1.74
     - 1.65
     - 2.01
     - rx_bb
   * - receiver power, LP, RF and LO on (mW)
     - printed
     - 13.91
     - 12.25
     - 11.91
     - 16.24
     - rx_bb
   * - division at LO 5089 / 5222 MHz
     - exactly 8
     - 8 / 8
     - 8 / 8
     - 8 / 8
     - 8 / 8
     - lo2_short
   * - I/Q phase error at the switch gates, LO 5089 / 5222 MHz (deg)
     - ≤ 2
     - 0.04 / 0.02
     - 0.10 / 0.12
     - 0.13 / 0.16
     - 0.01 / 0.01
     - lo2_short
   * - lowest LO input that still divides by 8 (dBm)
     - ≤ -14
     - ≤ -20
     - ≤ -20
     - ≤ -20
     - ≤ -20
     - lo2_short
   * - IF input with if2en low at 644 MHz, R (Ω) / C (pF)
     - 900 to 1100 / 0.25 to 0.35
     - 990.5 / 0.300
     - 1066 / 0.318
     - 1048 / 0.319
     - 938.9 / 0.281
     - if_load
   * - change of the LP conversion gain with the divider running on lop and lon (dB)
     - ≤ 0.2
     - 0.055
     - 0.103
     - 0.122
     - 0.009
     - div_load
   * - first IF change when if2en rises (dB)
     - printed
     - -3.82
     - -4.03
     - -2.85
     - -4.13
     - if2en_step
   * - baseband settling after if2en rises (ns)
     - ≤ 100 (own row)
     - 48
     - 43
     - 56
     - 39
     - if2en_step

The lowest LO input is the bottom of the bench's list of levels (-5 to -20 dBm in 3 dB steps), so the divider may divide at lower levels still. The phases are 20.7 to 23.2 % of a period wide, each a little short of a quarter so that adjacent phases never overlap. The receiver's power is printed beside the specification's power rows, which judge rxfe_top. The I/Q phase error with mismatch, the second IF in the model and its drawn core are not built yet.

Largest test input and absolute maximum ratings
-----------------------------------------------

The stress clause of the specification holds at the 1.6 V supply with the largest test input of each range, and every bench of the project stays within it. The LO is at 5152 MHz and -5 dBm from 50 Ω in every case.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Range
     - Largest test input
   * - LP
     - two tones at 5750 and 5850 MHz, -25 dBm each
   * - HL
     - two tones at 5750 and 5850 MHz, -25 dBm each, and one tone at 5796 MHz at -9 dBm

The RF level at which the first HBT reaches 1.6 V with one tone at 5796 MHz and the 1.6 V supply gives the absolute maximum RF input (``make vce-limit``, extracted core, tt and ff_cold on commit 50c7680, the ff_wcs_cold crossing on commit 9ff83a5 with the same circuit). Above it the cascode and, in HL, the input device leave their collector-emitter rating.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Rating at 1.6 V
     - tt
     - ff_cold
     - ff_wcs_cold
     - Absolute maximum
   * - RF input, LP (dBm)
     - -10.7 (Q2)
     - -12.5 (Q2)
     - -13.7 (Q2)
     - -13.7
   * - RF input, HL (dBm)
     - +2.3 (Q2)
     - +1.4 (Q1)
     - +1.5 (Q1)
     - +1.4

In LP the LO buffer sets the largest collector-emitter voltage up to -17 dBm at ff_wcs_cold (-13 dBm at tt), and the cascode Q2 above that, because its collector follows the LNA's output swing above vcclna. In HL the 12 Ω branch across the load holds that swing, so Q1 and Q2 reach 1.6 V only above +1 dBm.

Results
-------

Every figure in this section comes from the CI run of 2026-12-25 on a fresh clone of commit 1ec23bf (``.ci/run``, with ``signoff run`` on signoff/rxfe.toml, signoff/rxfe_core.toml, signoff/rxfe_mixer_core.toml and signoff/rxfe_rx.toml, all SIGNOFF PASS). The corners are tt (1.5 V, 27 °C), ss_cold (1.4 V, -40 °C), ss_hot (1.4 V, 85 °C) and ff_cold (1.6 V, -40 °C), with wcs passives and HBTs at ss and bcs at ff. The source column says where a figure comes from: "extracted" is both drawn cores extracted (the LNA core, and the mixer with the LO buffer) with the coils as lumped models, "mixer core configuration" is rxfe_mixer_core.toml, whose chain bench also loads lop and lon with the running divider, "model" is the real-number model against the transistors, and "logic" is the RTL in Icarus or the OpenROAD flow.

.. list-table::
   :header-rows: 1
   :widths: 30 11 10 10 10 10 19

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Source
   * - conversion gain, LP, 5796 MHz, -40 dBm (dB)
     - ≥ 14
     - 23.93
     - 27.75
     - 18.86
     - 28.08
     - extracted, chain_lp
   * - conversion gain, LP, 5742 / 5850 MHz (dB)
     - ≥ 14
     - 23.67 / 24.11
     - 27.87 / 27.54
     - 18.92 / 18.73
     - 27.50 / 28.62
     - extracted, band
   * - LNA S11, 5.725 to 5.875 GHz, LP (dB)
     - ≤ -8
     - -13.94
     - -15.40
     - -11.84
     - -14.58
     - extracted, lna_sp
   * - LNA S11, 5.725 to 5.875 GHz, HL (dB)
     - ≤ -8
     - -21.09
     - -19.35
     - -15.87
     - -15.34
     - extracted, lna_sp
   * - LNA noise figure, 5.8 GHz, LP (dB)
     - ≤ 3.0 (2.2 at tt, stretch)
     - 1.55
     - 1.16
     - 2.44
     - 0.86
     - extracted, lna_noise
   * - LNA IIP3, HL (dBm)
     - ≥ -8 (-3 stretch)
     - 6.55
     - 3.01
     - 4.27
     - 5.75
     - extracted, lna_iip3
   * - least mu, 0.1 to 20 GHz, LP / HL
     - > 1
     - 1.029 / 1.027
     - 1.022 / 1.020
     - 1.032 / 1.033
     - 1.022 / 1.020
     - extracted, lna_sp
   * - LNA current error after trim, LP / HL (%)
     - ≤ 6
     - 0.67 / 0.37
     - 0.66 / 1.48
     - 1.01 / 3.10
     - 0.98 / 0.61
     - extracted, trim
   * - same, worst of 30 mismatch samples, LP / HL (%)
     - ≤ 6
     - 1.62 / 1.70
     - 3.15 / 2.62
     - 2.87 / 3.58
     - 3.18 / 4.00
     - extracted, trim
   * - untrimmed current inside the trim span, least margin of 30 samples (%)
     - ≥ 0
     - 7.3
     - 12.0
     - 12.0
     - 2.7
     - extracted, trim
   * - untrimmed error at code 6, nominal / worst of 30 samples (%)
     - ≤ 6 (stretch)
     - 3.50 / 13.1
     - 3.96 / 11.3
     - 3.96 / 11.3
     - 4.35 / 18.7
     - extracted, trim
   * - largest HBT collector-emitter voltage at 1.6 V, largest test input of each range (V)
     - ≤ 1.6
     - 1.46
     - 1.53
     - 1.40
     - 1.50
     - extracted, vce
   * - bias loop phase margin (deg)
     - ≥ 45
     - 70.6
     - 69.3
     - 83.8
     - 64.4
     - extracted, bias_loop
   * - LNA current peak / settling after a 0.2 V supply step in 1 ns (%, ns)
     - ≤ 25, ≤ 200
     - 16.5 / 30
     - 19.3 / 108
     - 16.8 / 31
     - 16.3 / 129
     - extracted, supply_step
   * - LNA current settling after the range pin changes, LP to HL / HL to LP (ns)
     - ≤ 600 (own row)
     - 215 / 268
     - 258 / 315
     - 526 / 497
     - 180 / 219
     - extracted, range_step
   * - IF sidebands from 20 mV at 9.2 MHz on vcclna, LP / HL (dBc)
     - ≤ -40 (own row)
     - -57.0 / -46.2
     - -56.3 / -44.6
     - -56.2 / -46.3
     - -57.8 / -46.6
     - extracted, supply_ripple
   * - IF sidebands from 20 mV at 18.4 MHz on vcc, LP / HL (dBc)
     - ≤ -40 (own row)
     - -42.9 / -52.5
     - -41.3 / -44.9
     - -43.6 / -44.6
     - -42.2 / -64.8
     - extracted, supply_ripple
   * - LO amplitude at the switch bases, smaller of the two (mV)
     - ≥ 110 (own row)
     - 222.0
     - 192.5
     - 197.0
     - 245.9
     - extracted, lo_drive
   * - LO balance between the switch bases (dB)
     - ≤ 2.5 (own row)
     - 1.23
     - 0.08
     - 0.42
     - 1.78
     - extracted, lo_drive
   * - conversion gain, LP, mixer core extracted with the divider on lop and lon (dB)
     - ≥ 14
     - 23.86
     - 27.63
     - 18.74
     - 28.04
     - extracted, mixer core configuration
   * - total power, LP / HL, LO on, no RF (mW)
     - ≤ 12 / ≤ 25
     - 11.18 / 21.66
     -
     -
     -
     - extracted, power
   * - model gain against the chain, worst of codes 0, 6 and 15 in both ranges (dB)
     - ≤ 1.0
     - 0.039
     - 0.235
     - 0.173
     - 0.093
     - model, model bench
   * - model gain, LP, at the trimmed code (dB)
     - ≥ 14
     - 24.49
     - 28.33
     - 19.36
     - 28.64
     - model, model bench
   * - control logic: failed checks / checks
     - 0 / ≥ 16
     - 0 / 102
     -
     -
     -
     - logic, ctrl_bench
   * - control logic: unknown outputs after reset
     - 0
     - 0
     -
     -
     -
     - logic, ctrl_reset
   * - control logic: routing violations, setup slack (slow), hold slack (fast)
     - 0, ≥ 0, ≥ 0
     - 0, 1.563 ns, 0.321 ns
     -
     -
     -
     - logic, ctrl_flow

The drawn LNA core passes the kit's DRC and LVS, measures 548 x 375 µm (0.205 mm²) and carries 2150 fF of extracted wiring capacitance, and its LP noise figure on its own (rxfe_core.toml) is 1.56, 1.16, 2.44 and 0.87 dB at the four corners. The drawn mixer core passes both, measures 203.2 x 259.8 µm (0.053 mm²) and carries 522 fF. All four planted faults are caught: the shorted replica feed by itrim_hl (71.4% at ss_hot), the open cascode collector via by LVS, the frame-length slip in rxfe_ctrl by ctrl_failures (10 failures), and the IF coils typed 51 nH for 15 nH by model_trimmed_gain (9.59 dB at ss_hot). The receiver's rows run with the mixer core as a schematic without wire loads, and the chain and receiver benches take 4 ps steps (note ci-time).

The model's other figures at the code that the production trim holds (code 7 in both ranges at every corner), from the same run:

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure (model)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - vcclna current, LP / HL (mA)
     - 3.019 / 7.965
     - 2.979 / 7.876
     - 2.964 / 7.707
     - 3.029 / 7.950
   * - total supply current, LP / HL (mA)
     - 7.70 / 14.78
     - 7.31 / 14.19
     - 7.07 / 14.35
     - 8.42 / 14.82
   * - conversion gain, HL (dB)
     - 3.75
     - 7.11
     - 2.96
     - 3.76
   * - LNA IIP3 from -36 dBm tones, LP / HL (dBm)
     - -7.7 / 5.3
     - -15.2 / 2.4
     - -7.9 / 4.8
     - -8.6 / 4.2
   * - LNA noise figure, LP / HL (dB)
     - 1.53 / 3.47
     - 1.15 / 3.01
     - 2.40 / 4.85
     - 0.85 / 2.30

The model's conversion gain against the chain at the three codes that the model bench compares, from the same run (model minus chain in brackets):

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Range, code
     - tt (dB)
     - ss_cold (dB)
     - ss_hot (dB)
     - ff_cold (dB)
   * - LP, 0
     - 21.39 (-0.014)
     - 25.66 (+0.235)
     - 16.19 (+0.173)
     - 25.80 (-0.014)
   * - LP, 6
     - 24.10 (+0.005)
     - 28.02 (-0.002)
     - 18.96 (+0.023)
     - 28.29 (-0.015)
   * - LP, 15
     - 27.00 (-0.032)
     - 30.30 (+0.125)
     - 21.84 (+0.131)
     - 31.21 (-0.046)
   * - HL, 0
     - 1.61 (+0.039)
     - 4.98 (-0.027)
     - 0.63 (+0.003)
     - 1.94 (+0.093)
   * - HL, 6
     - 3.46 (+0.022)
     - 6.82 (+0.019)
     - 2.62 (+0.046)
     - 3.52 (+0.018)
   * - HL, 15
     - 5.58 (+0.027)
     - 9.06 (-0.035)
     - 4.97 (+0.007)
     - 5.24 (+0.068)

Records
-------

These runs lie outside CI. The first group ran on commit 1ec23bf with the present circuit (the strap records on commit d018ece). The others were made once on 2026-12-24 with the extracted LNA core and the mixer and LO buffer as schematics with estimated wire loads and the former single 1.5 pF RF coupling capacitor, and were not run again after the mixer core was drawn.

**Supply ripple at 1 MHz** (``make ripple-1mhz``, commit 1ec23bf, tt). The run with the window from IF period 32 read -35.4 dBc (vcclna) and -53.8 dBc (vcc) in LP and -51.7 and -48.7 dBc in HL. The LP vcclna figure is the carrier's first settling, a 2 % fall over the first 40 periods of the window that the fit of a 1 µs window cannot follow, so the target now opens the window at period 160. With the window from IF period 160 (commit 0c994ef), the sidebands lie at -70.1 dBc (vcclna) and -53.0 dBc (vcc) in LP, and at -48.7 and -48.5 dBc in HL, all under -40 dBc.

**Largest collector-emitter voltage at the ff_wcs_cold crossing** (``signoff sim benches/records.toml vce --corner ff_wcs_cold``, commit 1ec23bf). The largest test input of each range gives at most 1.53 V, in the LO buffer's Q6 with the LP pair, against 1.57 V before the mixer core was drawn and 1.6 V allowed.

**LO drive at the crossings** (``signoff sim benches/records.toml lo_drive --corner C``, commit 822fbc1, with the mixer and LO buffer as schematics with estimated wire loads). The smaller base amplitude is 189.4 to 253.3 mV and the balance 0.66 to 2.03 dB, the largest at ff_hot_high.

**Operating point and mixer noise** (``make operating-point`` and ``make mixer-noise``, commit 1ec23bf, tt). Q1's emitter current is 2.93 mA in LP and 7.74 mA in HL, and the LO buffer's tail splits 50.2% to Q6 when quiescent. The mixer noise estimate, with the mixer and LO buffer as schematics without wire loads and the two-capacitor RF input, is 6.60 dB DSB and 9.76 dB SSB in LP and 9.46 and 12.58 dB in HL. The table of mixer noise below predates the two-capacitor input.

The older records follow. Each names its make target and commit. The 300-sample trim, temperature, supply-transfer and operating-point records were made on commit 72f5cb8, whose circuit differs from today's only in the 2 pF ground of o1b, which sets no DC or small-signal figure (the four corners of the CI run give the same gain, S11, noise and trim figures as before the change). The mixer-noise record was made on commit 721a44a, the compression and vce records on commits f5e9177 to 9ff83a5, and the model records on commit e58ba65.

**Crossings** (``make crossings``, every block's shortest bench at each crossing of the specification's ranges). The gain, S11, NF, IIP3 and trim columns come from commit 72f5cb8, the VCE column from the vce bench with the largest test input of each range on commit 9ff83a5, and the phase margin, supply-step and range-change columns from ``signoff sim benches/records.toml supply_step bias_loop range_step --corner C`` on commit 098046c. The crossings were not run again after the HL shunt across the first IF was added, which moves the HL IIP3 at tt from 6.97 to 6.91 dBm and leaves the LP figures within 0.03 dB. Every row holds at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 12 10 11 8 12 7 7 7 7 11 8 10

   * - Crossing
     - Process, passives
     - Supply, temp.
     - Gain, worst edge (dB)
     - S11 LP / HL (dB)
     - NF (dB)
     - IIP3 HL (dBm)
     - VCE max (V)
     - PM (deg)
     - Step peak / settle
     - Range change (ns)
     - Trim error LP / HL (%)
   * - ff_hot_low
     - ff, bcs
     - 1.4 V, 85 °C
     - 19.71
     - -12.6 / -22.1
     - 1.86
     - 7.7
     - 1.39
     - 73.6
     - 8.8% / 32 ns
     - 256
     - 0.06 / 1.66
   * - ss_bcs_cold
     - ss HBT, bcs
     - 1.4 V, -40 °C
     - 26.40
     - -15.6 / -20.6
     - 1.06
     - 3.4
     - 1.50
     - 69.2
     - 18.5% / 96 ns
     - 214
     - 2.43 / 1.04
   * - ss_bcs_hot
     - ss HBT, bcs
     - 1.4 V, 85 °C
     - 18.29
     - -12.6 / -20.6
     - 2.25
     - 4.2
     - 1.42
     - 83.9
     - 8.7% / 32 ns
     - 331
     - 2.12 / 1.73
   * - ff_wcs_cold
     - ff HBT, wcs
     - 1.6 V, -40 °C
     - 30.97
     - -16.7 / -15.7
     - 0.87
     - 5.8
     - 1.57
     - 64.1
     - 13.2% / 164 ns
     - 318
     - 0.26 / 0.16
   * - ff_hot_high
     - ff, bcs
     - 1.6 V, 85 °C
     - 20.18
     - -12.7 / -21.7
     - 1.84
     - 9.7
     - 1.39
     - 71.1
     - 8.7% / 32 ns
     - 236
     - 1.52 / 0.08

**Production trim over 300 samples** (``make trim-mc``, transistors at tt). Every sample converged. The worst error after trim is 1.89% in LP and 1.87% in HL, the least span margin 4.1%, and the untrimmed error at code 6 reaches 17.6%, above 6% in 125 samples.

**Production trim over 100 000 model samples** (the steps of ``make model-trim`` at tt, commit e58ba65, not run again after the HL shunt, because the LNA current parameters it draws from are unchanged to 10 nA in the regenerated parameter file). The spread of the trim DAC is fitted to the trim bench's sweeps of 30 mismatch samples as a gain (sigma 3.0% in LP, 2.7% in HL), an offset (0.096 and 0.21 mA) and a residual for each code (0.007 and 0.019 mA), and the model draws 100 000 samples with a fixed seed. The worst error after trim is 2.14% in LP and 2.10% in HL (mean 0.80 and 0.79%), no sample lies outside 6%, and the untrimmed error at code 6 reaches 22.9% in LP and 20.3% in HL.

**Held codes over temperature** (``make temp-sweep``, tt). The codes found at 27 °C and 1.5 V are 7 in both ranges, and from -40 to 85 °C the LNA current stays between 3.019 and 3.028 mA in LP and between 7.970 and 7.982 mA in HL, at most 0.93% from its target.

**Compression and intercept** (``make compression`` on transistors, LP on commit f5e9177 and at codes 0 and 15 on commit 9ff83a5, HL at codes 0, 6 and 15 on commit d70cd4b with the HL shunt across the IF, ``signoff sim benches/records.toml compression --corner tt --at rng=1 --at code=0,6,15``, and ``make model-compression`` on the model, commit d70cd4b, all at tt). The LP sweep stops at -25 dBm and the HL sweep at -9 dBm, with 1 dB steps around each compression point.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Input 1 dB compression (dBm)
     - code 0
     - code 6
     - code 15
     - small-signal gain at code 6
   * - chain, LP
     - -29.7
     - -32.5
     - -35.0
     - 24.9 dB
   * - model, LP
     - -30.3
     - -33.8
     - -37.9
     - 24.9 dB
   * - chain, HL
     - -18.9
     - -18.3
     - -17.2
     - 3.85 dB
   * - model, HL
     - -22.8
     - -16.9
     - -10.7
     - 3.86 dB

The model's compression lies up to 2.9 dB below the chain's in LP. In HL, since the shunt across the IF keeps the switching pair from clipping, the model's intercept follows the code with a slope fitted from two levels of the mixer alone, and its compression moves from 3.9 dB below the chain's at code 0 to 6.5 dB above it at code 15. Compression is no row of the model, and the transistor record is the one to use.

**Supply transfer** (``make supply-transfer``, tt). The vcclna current moves 0.10 mA/V in LP and 0.31 mA/V in HL at 1 kHz, 0.91 and 1.41 mA/V at 10 MHz, and 1.86 and 1.93 mA/V at 1 GHz.

**Operating point** (``make operating-point``, tt). Q1's emitter current is 2.93 mA in LP and 7.74 mA in HL. The LO buffer's tail splits 50.2% to Q6 when quiescent and swings from 0.2% to 99.6% over an LO period.

**Mixer noise figure, an estimate** (``make mixer-noise`` at tt, and the same bench at ss_cold and ss_hot; the HL rows on commit 6f76ea1 with the HL shunt across the IF, the LP rows from before it, where they read the same at tt). ngspice has no periodic noise analysis, so the mixer's noise is taken from .noise with the switching pair frozen at its balanced point (LO input at 0 V). The tail noise in the RF, image and third-harmonic bands reaches the IF with the coefficients of a hard-switched pair, noise at the switch bases is weighted by the pair's mean small-signal gain over one LO period, and the IF tank counts in full. The source is 50 Ω at the RF port. The double-sideband figure counts the source noise of the RF and image bands as input, and the single-sideband figure that of the RF band alone, so it lies about 3 dB higher.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner, range
     - NF DSB (dB)
     - NF SSB (dB)
     - Gain estimate (dB)
     - share entering at the switch bases
   * - tt, LP
     - 6.87
     - 9.96
     - 10.47
     - 65%
   * - tt, HL
     - 9.82
     - 12.87
     - 1.36
     - 78%
   * - ss_cold, LP
     - 5.79
     - 8.91
     - 11.86
     -
   * - ss_cold, HL
     - 8.29
     - 11.35
     - 3.77
     - 73%
   * - ss_hot, LP
     - 8.01
     - 11.14
     - 7.04
     - 68%
   * - ss_hot, HL
     - 11.40
     - 14.46
     - 0.66
     - 81%

Layout
------

Both cores are drawn from the kit's PCells by scripts of their own (``make layout``), pass the kit's DRC and match their schematics in LVS, and every configuration simulates them extracted with their wiring capacitance. The coils are lumped models outside the cores. The GDS files are built in CI and never committed.

.. list-table::
   :header-rows: 1
   :widths: 18 30 14 19 19

   * - Cell
     - Contents
     - Size (µm)
     - Wiring capacitance
     - Rule margins
   * - rxfe_lna_core
     - LNA and bias cell, placed in rows by layout/rxfe_lna_core.py from its netlists
     - 548 x 375
     - 2150 fF
     - LU.b reach 10.08 µm (20 µm), wide-line spaces 0.60 µm on Metal3 to Metal5 (0.24 µm)
   * - rxfe_mixer_core
     - mixer and LO buffer, drawn by coordinates by layout/rxfe_mixer_core.py and mirrored about the switching pair
     - 203.2 x 259.8
     - 522 fF
     - LU.b reach 5.40 µm (20 µm), wide-line spaces 0.30 µm on Metal1 and Metal2, 0.42 to 0.60 µm on Metal3 to Metal5

The rule margins come from ``layout/rule_margins.py`` on the GDS files of commit 1ec23bf, as CI prints them, and the wiring capacitance from signoff's extraction in the same CI run. The mixer core labels every port and the inner nets that benches probe (xmixer_tail, xmixer_b4, xmixer_b5, xmixer_q3b, xlobuf_emit), so the extracted netlist keeps those names. Its LO lines from the buffer's collectors to the switch bases have equal length, and tests/test_mixer_core_layout.py holds the mirrored groups.

Q1's emitter strap and base strap in the LNA core are fed at their centre. A capacitance-only extraction cannot see their resistance, so the layout script prints it from the drawn widths and the kit's typical sheet resistance (0.088 Ω/sq on Metal2 to Metal5 and 0.018 Ω/sq on TopMetal1, from the kit's sg13g2_typ.itf), and two records add it to the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 16 40 14 14 16

   * - Strap
     - Drawn
     - Feed to farthest tap
     - Effective
     - Drop at 8 mA
   * - emitter
     - Metal4 and Metal5 3.8 µm wide, TopMetal1 2.4 µm wide over the Q1 units, 146.3 µm long
     - 0.328 Ω
     - 0.061 Ω
     - 0.715 mV
   * - base
     - Metal5 and TopMetal1 2 µm wide, 163.5 µm long
     - 0.539 Ω
     - 0.100 Ω
     -

With the effective resistances in series (``make strap-trim`` and ``make strap-noise``, commit d018ece, extracted core), Q1's current at code 6 falls 0.30% in LP (2.9253 to 2.9165 mA) and 0.40% in HL (7.7197 to 7.6889 mA) at tt, the trim keeps codes 7 and 7 with errors of 0.37% and 0.77%, and 30 mismatch samples give at most 1.91% (LP) and 1.82% (HL) with a span margin of 7.54%. The LP noise figure at ss_hot is 2.440 dB with the resistance and 2.428 dB without it, and 2.493 dB with each strap's whole feed-to-farthest resistance in series. The wider straps add about 13 fF between base and emitter, which raised the noise figure at ss_hot from 2.355 dB with the former straps to 2.43 dB with capacitance alone. The former straps, fed from one end, had 6.39 Ω and 35.5 Ω, and the same method gave a 9.0% (LP) and 11.8% (HL) fall of Q1's current and 3.207 dB at ss_hot.

Plots
-----

.. figure:: density.png
   :width: 60%

   Noise figure, available gain and fT of one npn13G2 emitter against its collector current at the four corners, with the chosen biases of 75 µA (LP) and 200 µA (HL) a unit marked (``python3 scripts/density.py``, 2026-12-24, schematic device).

.. figure:: gain_band_temp.png
   :width: 60%

   LP conversion gain at the band edges and the centre at -40, 27 and 85 °C, tt process (``make gain-plot``, extracted core with the mixer and LO buffer as schematics).

.. figure:: layout.png
   :width: 60%

   Layout of rxfe_lna_core (``make layout``).

.. figure:: layout_mixer_core.png
   :width: 40%

   Layout of rxfe_mixer_core (``make layout``).

Bench run times
---------------

The wall time of each bench in the CI run on commit 1ec23bf (``make bench-times``, from the start and end of each run folder). CI runs the front end's configuration with five runs at a time beside the other three with three, on 8 cores, and the model bench runs four simulations at a time, so its runs share the cores with the others. The whole CI run took 29 min 39 s: 1736 s for rxfe.toml (1095 s for its rows and 641 s for its three planted faults), 14 s for rxfe_core.toml, 108 s for rxfe_mixer_core.toml and 1183 s for rxfe_rx.toml.

.. list-table::
   :header-rows: 1
   :widths: 30 14 28 28

   * - Bench
     - Runs
     - Longest run (s)
     - Sum of runs (s)
   * - model
     - 4
     - 391
     - 1369
   * - supply_ripple
     - 8
     - 153
     - 1015
   * - band
     - 8
     - 139
     - 824
   * - trim
     - 124
     - 9
     - 763
   * - vce
     - 4
     - 67
     - 263
   * - supply_step
     - 4
     - 54
     - 210
   * - lna_iip3
     - 4
     - 51
     - 189
   * - chain_lp
     - 4
     - 43
     - 157
   * - lo_drive
     - 4
     - 42
     - 148
   * - range_step
     - 4
     - 31
     - 116
   * - ctrl_flow
     - 1
     - 93
     - 93
   * - power
     - 1
     - 46
     - 46
   * - bias_loop
     - 4
     - 4
     - 12
   * - lna_sp
     - 4
     - 3
     - 8
   * - lna_noise
     - 4
     - 1
     - 3
   * - ctrl_bench, ctrl_reset
     - 1 each
     - below 1
     - below 1

The bench of rxfe_mixer_core.toml (chain_lp, with benches/core_chain.sp):

.. list-table::
   :header-rows: 1
   :widths: 30 14 28 28

   * - Bench
     - Runs
     - Longest run (s)
     - Sum of runs (s)
   * - chain_lp
     - 4
     - 63
     - 224

The benches of rxfe_rx.toml:

.. list-table::
   :header-rows: 1
   :widths: 30 14 28 28

   * - Bench
     - Runs
     - Longest run (s)
     - Sum of runs (s)
   * - lo2_short
     - 8
     - 161
     - 1045
   * - if2en_step
     - 4
     - 229
     - 822
   * - rx_bb
     - 4
     - 335
     - 753
   * - div_load
     - 4
     - 79
     - 287
   * - if_swing
     - 4
     - 128
     - 252
   * - if_load
     - 4
     - 1
     - 3

Unmet and open
--------------

Every row of the specification is met at every corner. The following stay unmet or open, and signoff/pending lists the first of them with the parts of the design that are not built yet.

* The untrimmed error at the reset code is a stretch row and is missed with mismatch: 18.7% at ff_cold (sample 10) in the CI run and 17.6% over 300 samples at tt, against 6%. The code span still holds the untrimmed current with 2.7% margin in that sample, so the production trim reaches its target in every sample (worst error after trim 4.0% in the CI run, 1.89% over 300 samples). The kit draws one area factor with a sigma of 10% for each HBT instance, so the four replica instances against the ten of Q1 give an estimated sigma of 5.9% for the current ratio, and about 18% at three sigma, as the samples show.
* The model's 1 dB compression lies up to 2.9 dB below the chain's in LP, and in HL from 3.9 dB below it at code 0 to 6.5 dB above it at code 15, because the HL intercept's slope over the codes is fitted from the mixer alone. Only conversion gain is a row of the model, and the transistor record is the one to use for compression.
* The mixer noise figure is an estimate with the switching pair frozen, and no row limits it. Noise from the LO buffer that reaches the switch bases at the IF leads it.
* The second IF is a first cut on schematics. The I/Q phase error with 30 mismatch samples, the second IF in the real-number model and its drawn core are not built yet, and signoff/pending lists them. The lowest LO input that divides is the bottom of the bench's list (-20 dBm), not a search.
* The running I/Q mixer lowers the first IF by 2.9 to 4.1 dB against the termination alone, which the receiver's 24 dB row absorbs (27.25 dB at ss_hot).
* The resistance of the LNA core's drawn straps lies outside the capacitance-only extraction. The layout script prints it, and the records ``make strap-trim`` and ``make strap-noise`` add it to the extracted netlist (see Layout).
* The receiver's rows run with the mixer core as a schematic without wire loads, because with it extracted the receiver's transients take CI past its 30 minutes. The mixer core is judged extracted in rxfe.toml and rxfe_mixer_core.toml.
* The transient benches start the LO at zero, and the mixer input then settles through Q3's 13.3 kΩ base feed into 4 pF for about 30 IF periods. The chain benches read periods 32 to 40, the supply-ripple bench fits the settling beside the sidebands, and the model bench still reads periods 16 to 24 for the chain and the mixer alike, so its absolute gain reads about 0.3 dB high (note mixer-input-settling).
* The thinnest margins are the IF sideband from 20 mV of ripple on vcc in LP at ss_cold (-41.3 dBc against -40 dBc), the span margin of the untrimmed current with mismatch (2.7% at ff_cold, sample 10), the largest collector-emitter voltage (1.53 V against 1.6 V at ss_cold, in the LO buffer), LP power at tt (11.17 mW against 12 mW), the settling after a range change at ss_hot (526 ns against 600 ns), the IF input resistance with if2en low (938.9 Ω against 900 Ω at ff_cold), and CI's time against its 30 minutes. The hold slack of the control logic is now 0.321 ns, after the flow's hold repair was given a 0.3 ns margin (note ctrl-flow-hold-margin). The LO buffer's largest collector-emitter voltage at the ff_wcs_cold crossing fell from 1.57 V to 1.53 V with the drawn mixer core (record above).
