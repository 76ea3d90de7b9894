# Divider start after if2en rises

The mode-change bench (if2en_step, tt, schematic second IF on the extracted LNA core, the tree of commit 08422a2) found no baseband at all in the 87 ns after if2en rose. In a short deck of the LO2 path with if2en stepped at 5 ns, the clock bias of the divider (vbc) was still at 0.61 V after 79 ns against 0.795 V when it starts powered, and p0 switched for a while as the bias went through about 0.3 V and then stopped.

The clock bias was 10 µA from the PMOS mirror into 25 kΩ and a diode, with 0.5 pF of decoupling. Through the 20 kΩ gate feeds it also charges the 97 fF clock couplings of the later stages and the first stage's 30 fF, about 0.6 pF in all, so it ramped at about 8 mV/ns. While it ramped the clock pairs moved from steering the tail to barely steering it, and the ring fell into its symmetric state.

The clock bias now carries 40 µA into 6.25 kΩ and a diode four times as wide, which keeps its level (0.77 V at tt), and its decoupling is 0.1 pF, still small beside the 20 kΩ feeds. The same deck divides from about 45 ns, 40 ns after if2en, and keeps dividing (commit 3d4956b). The slower part is now the PMOS mirror's gate, which the 10 µA of the reference copies pulls down. The extra 30 µA is a small part of the divider's 1.3 mA.

A noiseless transient also holds the ring in its symmetric state once the bias is up, so each receiver bench puts a seeded random current of 1 µA rms across the master outputs of each stage. It stands in for the device noise that starts the divider in silicon, and it is small beside the 0.1 to 0.35 mA that each latch switches.
