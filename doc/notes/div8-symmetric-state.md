# Divider held in its symmetric state

The first rxfe_div8 did not divide at all in lo2_short at tt. Every output pair of every stage sat at the same voltage (m1p = m1n = 1.357 V) while the clock pair of the first stage swung by ±0.15 V, so all four gate phases stayed low. The operating point of a master-slave ring is the symmetric state, in which both outputs of each latch carry half the tail current, and a noiseless transient keeps it unless the hold pair regenerates faster than the tracking phase damps it. The first stage had 3 µm data and hold pairs at 0.35 mA under 860 Ω loads, so the hold pair's loop gain was about one.

Starting each stage from one of its two states (initial conditions on the first and second stages' master outputs and on ip and in) was not enough either. The first stage divided once its data and hold pairs were 6 µm with 1 kΩ loads, but the second stage fell back to the symmetric state, and then the third. Their clock pairs were AC-coupled by 30 fF into about 10 fF of gate, so the clock reached them at ±0.1 V and steered only part of the tail, and the hold pairs had too little current to regenerate. The clock couplings became 97 fF, which loads the stage before with little more than the gate in series, the clock pairs of the later stages 4 µm, and the loads 2.4 kΩ and 3.3 kΩ.

At -11 dBm and below, the second or third stage again settled into the symmetric state while the first stage was starting, and stayed there for more than 10 ns. The hold pairs of the second and third stages became twice as wide as their data pairs (6 µm against 3 µm), so the symmetric state regenerates even under a clock that steers only part of the tail, and the bench adds three 5 µA kicks between ip and in before the window to stand in for noise. Every level down to -14 dBm then divided by exactly 8 at tt, but at -17 dBm the first stage stayed symmetric with its clock gates at ±0.08 V, and the later stages ran free at a division of 5 (lo2_short on the schematic, `signoff sim` at tt with flo 5089meg and 5222meg, commit e84d377).

The first stage's hold pairs are now 12 µm against 6 µm data pairs, as in the later stages. Every level of the list down to -20 dBm divides by exactly 8 at tt at both LO frequencies (the same run on commit 57b0563).

The same state can appear in any transient bench that holds the divider, such as the receiver's. Such a bench needs the initial conditions or a kick of its own, because the symmetric operating point is an exact solution of the schematic without mismatch.
