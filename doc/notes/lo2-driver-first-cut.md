# LO2 driver loading, duty and overlap

The first rxfe_lo2 converted each CML line with a self-biased inverter, AC-coupled by 97 fF and biased by 40 kΩ from its output to its input. Through the inverter's gain of about eight, that resistor appears as about 5 kΩ at the gate, which in series with the coupling capacitor loaded the divider's last stage (3.3 kΩ loads) so much that its latches no longer held and ip and in crossed at random. The feedback resistor became 100 kΩ and the coupling capacitor 50 fF, so the last stage sees the inverter's gate through the capacitor and little else.

The next cut made the 50 % phases with a short-channel inverter after the self-biased one. Its trip point lay above that of the self-biased inverter with its 0.5 µm channels, so i and ib were both low for part of each period and each 50 % phase was high for about 40 % of it. The first inverter after the self-biased one is now a copy of it, with the same channel length and width ratio, so both switch at the same level.

The NOR gates with 4 µm PMOS in series and the unskewed gate drivers gave 25 % phases of 26 to 29 %, so adjacent phases overlapped and both switch pairs of the mixer could conduct at once. Cross-coupled keepers between the two lines of each pair removed the overlap but moved the phase error from 1.2 to 1.7 degrees, and were dropped. The NOR gates now have 2 µm PMOS, and both inverters of each gate driver are skewed so that a rising edge is slow and a falling edge fast. Each phase then ends before the next one starts. At tt the duty cycles read 21.5 to 23.6 % with a phase error below 0.06 degrees (lo2_short on the schematic, `signoff sim` at tt with flo 5089meg and 5222meg, commit e84d377).

The AC-coupled inputs take about 12 ns to settle after the operating point. On a window that ended at 12.5 ns the phase error read 0.6 degrees where a window ending at 20 ns read 0.07 degrees, so the bench runs the nominal level for 20 ns.
