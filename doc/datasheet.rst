nisrxfrontend datasheet
=======================

nisrxfrontend is the receiver front end of a 5.8 GHz ISM sensor radio on IHP SG13G2. An inductively degenerated cascode LNA drives a single-balanced bipolar mixer whose LC load is tuned to a 644 MHz IF. A differential-pair LO buffer drives the switching pair from a single-ended 5152 MHz LO, and a bias cell holds an HBT replica of the LNA's input device at a current set by a reference current, a 4-bit production trim code and a range pin. The low-power range (LP) runs the LNA at 3.0 mA for gain and noise, and the high-linearity range (HL) at 8.0 mA with less LNA gain for a higher intercept. The control logic rxfe_ctrl holds one trim code for each range and loads it through a serial port.

The LNA with the bias cell (rxfe_lna_core) is drawn and extracted. The mixer, the LO buffer and the coils are schematics with estimated wire loads. A real-number SystemVerilog model (model/rxfe_model.sv) carries the conversion gain, the supply current, the LNA intercept and the noise figure for each range and trim code.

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

Results
-------

Every figure in this section comes from the release runs of 2026-12-24 on the design of commit 721a44a: ``signoff run signoff/rxfe.toml --release`` and ``signoff run signoff/rxfe_core.toml --release``, both SIGNOFF PASS. The corners are tt (1.5 V, 27 °C), ss_cold (1.4 V, -40 °C), ss_hot (1.4 V, 85 °C) and ff_cold (1.6 V, -40 °C), with wcs passives and HBTs at ss and bcs at ff. The source column says where a figure comes from: "extracted" is the extracted LNA core with the mixer, LO buffer and coils as schematics, "core alone" is the extracted core without the rest of the chain in rxfe_core.toml, "model" is the real-number model against the transistors, and "logic" is the RTL in Icarus or the OpenROAD flow.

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
     - 24.93
     - 28.68
     - 19.88
     - 29.04
     - extracted, chain_lp
   * - conversion gain, LP, 5742 / 5850 MHz (dB)
     - ≥ 14
     - 24.66 / 25.12
     - 28.82 / 28.45
     - 19.95 / 19.75
     - 28.42 / 29.61
     - extracted, band
   * - LNA S11, 5.725 to 5.875 GHz, LP (dB)
     - ≤ -8
     - -14.32
     - -16.09
     - -12.31
     - -14.23
     - extracted, lna_sp
   * - LNA S11, 5.725 to 5.875 GHz, HL (dB)
     - ≤ -8
     - -20.33
     - -18.76
     - -16.06
     - -14.55
     - extracted, lna_sp
   * - LNA noise figure, 5.8 GHz, LP (dB)
     - ≤ 3.0 (2.2 at tt, stretch)
     - 1.50
     - 1.12
     - 2.36
     - 0.84
     - extracted, lna_noise, and core alone
   * - LNA IIP3, HL (dBm)
     - ≥ -8 (-3 stretch)
     - 6.96
     - 3.11
     - 4.22
     - 6.16
     - extracted, lna_iip3
   * - least mu, 0.1 to 20 GHz, LP / HL
     - > 1
     - 1.029 / 1.027
     - 1.022 / 1.020
     - 1.035 / 1.033
     - 1.021 / 1.020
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
     - 1.54 / 1.57
     - 2.84 / 2.97
     - 3.26 / 3.60
     - 3.29 / 2.49
     - extracted, trim
   * - untrimmed current inside the trim span, least margin of 30 samples (%)
     - ≥ 0
     - 10.0
     - 12.9
     - 12.9
     - 7.4
     - extracted, trim
   * - untrimmed error at code 6, nominal / worst of 30 samples (%)
     - ≤ 6 (stretch)
     - 3.50 / 10.4
     - 3.96 / 9.28
     - 3.96 / 9.28
     - 4.35 / 13.6
     - extracted, trim
   * - largest HBT collector-emitter voltage at 1.6 V, -25 dBm two-tone (V)
     - ≤ 1.6
     - 1.46
     - 1.47
     - 1.40
     - 1.52
     - extracted, vce
   * - bias loop phase margin (deg)
     - ≥ 45
     - 84.4
     - 84.8
     - 102.0
     - 80.2
     - extracted, bias_loop
   * - LNA current peak / settling after a 0.2 V supply step in 1 ns (%, ns)
     - ≤ 25, ≤ 200
     - 11.1 / 117
     - 13.8 / 151
     - 8.8 / 44
     - 12.1 / 157
     - extracted, supply_step
   * - total power, LP / HL, LO on, no RF (mW)
     - ≤ 12 / ≤ 25
     - 11.18 / 21.66
     -
     -
     -
     - extracted, power
   * - model gain against the chain, worse range (dB)
     - ≤ 1.0
     - 0.008
     - 0.001
     - 0.029
     - 0.031
     - model, model bench
   * - model gain, LP, at the trimmed code (dB)
     - ≥ 14
     - 25.06
     - 28.78
     - 20.04
     - 29.11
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
     - 0, 1.562 ns, 0.099 ns
     -
     -
     -
     - logic, ctrl_flow

The drawn core passes the kit's DRC and LVS and measures 545 x 368 µm (0.205 mm²). All four planted faults are caught: the shorted replica feed by itrim_hl (71.4% at ss_hot), the open cascode collector via by LVS, the frame-length slip in rxfe_ctrl by ctrl_failures (10 failures), and the IF tank capacitors drawn 84 µm square by model_trimmed_gain (2.27 dB at ss_hot).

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
     - 3.029 / 7.951
   * - total supply current, LP / HL (mA)
     - 7.59 / 14.62
     - 7.19 / 14.03
     - 6.97 / 14.19
     - 8.34 / 14.67
   * - conversion gain, HL (dB)
     - 13.36
     - 15.49
     - 9.78
     - 15.34
   * - LNA IIP3 from -36 dBm tones, LP / HL (dBm)
     - -9.7 / 5.5
     - -12.9 / 2.5
     - -10.2 / 4.6
     - -10.6 / 4.7
   * - LNA noise figure, LP / HL (dB)
     - 1.48 / 3.42
     - 1.11 / 2.97
     - 2.33 / 4.80
     - 0.83 / 2.27

Records
-------

These runs lie outside CI and were made once on 2026-12-24 with the extracted core, the mixer and LO buffer as schematics. Each names its make target. The crossings, trim, temperature, compression, supply-transfer and operating-point records were made on the circuit of commit 72f5cb8, which the later commits leave unchanged. The model and mixer-noise records were made on commit 721a44a.

**Crossings** (``make crossings``, every block's shortest bench at each crossing of the specification's ranges). Every row holds at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 10 14 8 8 8 8 12 12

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
     - Trim error LP / HL (%)
   * - ff_hot_low
     - ff, bcs
     - 1.4 V, 85 °C
     - 19.71
     - -12.6 / -22.1
     - 1.86
     - 7.7
     - 1.39
     - 82.2
     - 9.5% / 110 ns
     - 0.06 / 1.66
   * - ss_bcs_cold
     - ss HBT, bcs
     - 1.4 V, -40 °C
     - 26.40
     - -15.6 / -20.6
     - 1.06
     - 3.4
     - 1.50
     - 83.2
     - 19.1% / 126 ns
     - 2.43 / 1.04
   * - ss_bcs_hot
     - ss HBT, bcs
     - 1.4 V, 85 °C
     - 18.29
     - -12.6 / -20.6
     - 2.25
     - 4.2
     - 1.42
     - 98.3
     - 9.2% / 38 ns
     - 2.12 / 1.73
   * - ff_wcs_cold
     - ff HBT, wcs
     - 1.6 V, -40 °C
     - 30.97
     - -16.7 / -15.7
     - 0.87
     - 5.8
     - 1.57
     - 81.0
     - 13.8% / 198 ns
     - 0.26 / 0.16
   * - ff_hot_high
     - ff, bcs
     - 1.6 V, 85 °C
     - 20.18
     - -12.7 / -21.7
     - 1.84
     - 9.7
     - 1.39
     - 82.1
     - 9.4% / 110 ns
     - 1.52 / 0.08

**Production trim over 300 samples** (``make trim-mc``, transistors at tt). Every sample converged. The worst error after trim is 1.89% in LP and 1.87% in HL, the least span margin 4.1%, and the untrimmed error at code 6 reaches 17.6%, above 6% in 125 samples.

**Production trim over 100 000 model samples** (``make model-trim``, tt). The spread of the trim DAC is fitted to the trim bench's sweeps of 30 mismatch samples as a gain (sigma 3.6% in LP, 3.2% in HL), an offset (0.072 and 0.20 mA) and a residual for each code (0.006 and 0.015 mA), and the model draws 100 000 samples with a fixed seed. The worst error after trim is 2.08% in LP and 2.03% in HL (mean 0.80 and 0.79%), no sample lies outside 6%, and the untrimmed error at code 6 reaches 20.9% and 21.4%.

**Held codes over temperature** (``make temp-sweep``, tt). The codes found at 27 °C and 1.5 V are 7 in both ranges, and from -40 to 85 °C the LNA current stays between 3.019 and 3.028 mA in LP and between 7.970 and 7.982 mA in HL, at most 0.93% from its target.

**Compression and intercept** (``make compression`` on transistors, ``make model-compression`` on the model, tt). The chain's input 1 dB compression at code 6 is -32.9 dBm in LP and -19.2 dBm in HL. The model gives -33.75 and -17.50 dBm at code 6. Over the codes, the model's compression falls from -32.7 dBm (code 0) to -34.9 dBm (code 15) in LP and from -16.75 to -18.4 dBm in HL, and its LNA intercept from -8.6 to -10.7 dBm in LP and from 6.0 to 5.0 dBm in HL, as the gain rises with the current.

**Supply transfer** (``make supply-transfer``, tt). The vcclna current moves 0.10 mA/V in LP and 0.31 mA/V in HL at 1 kHz, 0.91 and 1.41 mA/V at 10 MHz, and 1.86 and 1.93 mA/V at 1 GHz.

**Operating point** (``make operating-point``, tt). Q1's emitter current is 2.93 mA in LP and 7.74 mA in HL. The LO buffer's tail splits 50.2% to Q6 when quiescent and swings from 0.2% to 99.6% over an LO period.

**Mixer noise figure, an estimate** (``make mixer-noise`` at tt, and the same bench at ss_cold and ss_hot). ngspice has no periodic noise analysis, so the mixer's noise is taken from .noise with the switching pair frozen at its balanced point (LO input at 0 V). The tail noise in the RF, image and third-harmonic bands reaches the IF with the coefficients of a hard-switched pair, noise at the switch bases is weighted by the pair's mean small-signal gain over one LO period, and the IF tank counts in full. The source is 50 Ω at the RF port. The double-sideband figure counts the source noise of the RF and image bands as input, and the single-sideband figure that of the RF band alone, so it lies about 3 dB higher.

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
     - 9.69
     - 12.74
     - 10.27
     - 80%
   * - ss_cold, LP
     - 5.79
     - 8.91
     - 11.86
     -
   * - ss_cold, HL
     - 8.20
     - 11.26
     - 11.39
     -
   * - ss_hot, LP
     - 8.01
     - 11.14
     - 7.04
     - 68%
   * - ss_hot, HL
     - 11.28
     - 14.34
     - 6.83
     -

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

Bench run times
---------------

The wall time of each bench in the release run of rxfe.toml (``make bench-times``, from the start and end of each run folder), with eight runs at a time on 8 cores. The whole run took 14 min 2 s, 456 s for the rows and 384 s for the three planted faults, and the run of rxfe_core.toml 22 s.

.. list-table::
   :header-rows: 1
   :widths: 30 14 28 28

   * - Bench
     - Runs
     - Longest run (s)
     - Sum of runs (s)
   * - trim
     - 124
     - 15
     - 1114
   * - model
     - 4
     - 233
     - 867
   * - band
     - 8
     - 79
     - 488
   * - lna_iip3
     - 4
     - 54
     - 192
   * - vce
     - 4
     - 49
     - 177
   * - chain_lp
     - 4
     - 46
     - 157
   * - ctrl_flow
     - 1
     - 87
     - 87
   * - power
     - 1
     - 52
     - 52
   * - supply_step
     - 4
     - 14
     - 48
   * - bias_loop
     - 4
     - 3
     - 10
   * - lna_sp
     - 4
     - 2
     - 8
   * - lna_noise
     - 4
     - 1
     - 3
   * - ctrl_bench, ctrl_reset
     - 1 each
     - below 1
     - below 1

Unmet and open
--------------

Every row of the specification is met at every corner. The following stay unmet or open, and signoff/pending lists the first of them.

* The untrimmed error at the reset code is a stretch row and is missed with mismatch: 13.6% at ff_cold (sample 26) in the release run and 17.6% over 300 samples at tt, against 6%. The code span still holds the untrimmed current with 7.4% margin, so the production trim reaches its target in every sample (worst error after trim 3.6% in the release run, 1.89% over 300 samples). The kit draws one area factor with a sigma of 10% for each HBT instance, so the four replica instances against the ten of Q1 give an estimated sigma of 5.9% for the current ratio, and about 18% at three sigma, as the 300 samples show.
* The model's 1 dB compression lies 0.85 dB below the chain's in LP and 1.7 dB above it in HL, where the switching pair clips the IF. Only conversion gain is a row of the model, and the transistor record is the one to use for compression.
* The mixer noise figure is an estimate with the switching pair frozen, and no row limits it. Noise from the LO buffer that reaches the switch bases at the IF leads it.
* The thinnest margins are the settling after a supply step at the ff_wcs_cold crossing (198 ns against 200 ns), the largest collector-emitter voltage there (1.57 V against 1.6 V, in the LO buffer), LP power at tt (11.18 mW against 12 mW) and the hold slack of the control logic at the fast corner (0.099 ns).
