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

RESULTS

Records
-------

RECORDS

Plots
-----

.. figure:: density.png
   :width: 60%

   Noise figure, available gain and fT of one npn13G2 emitter against its collector current, at the four corners (``python3 scripts/density.py``, 2026-12-23, schematic device).

.. figure:: gain_band_temp.png
   :width: 60%

   LP conversion gain at the band edges and the centre at -40, 27 and 85 °C, tt process (``make gain-plot``, extracted core with the mixer and LO buffer as schematics).

.. figure:: layout.png
   :width: 60%

   Layout of rxfe_lna_core (``make layout``).

Bench run times
---------------

RUNTIMES

Unmet and open
--------------

UNMET
