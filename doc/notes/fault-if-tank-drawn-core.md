# Planted IF-tank fault after the mixer core was drawn

The planted fault if_tank_cap patched the IF tank capacitors in ip/rxfe_mixer.spice from 48 to 84 um square and expected row model_trimmed_gain to fail. Once rxfe.toml listed the drawn mixer core, the CI run of commit 1336478 reported "no item of spec:model_trimmed_gain went from pass to fail": the patch still applied, but every bench simulated the extracted mixer core, which the patch does not reach, so the fault no longer tested anything.

Fix: the fault (now if_coil, tests/cases/fault_if_coil.patch) types the IF coils in ip/rxfe_top.spice as 51 nH for 15 nH, which tunes the IF tank to about 350 MHz as the former patch tuned it to about 370 MHz. The coils stay lumped models outside the cores, and the model bench takes the mixer's coils from rxfe_top, so the patch reaches both the chain and the model. Row model_trimmed_gain then reads 9.56 dB at ss_hot against its 14 dB limit (`signoff sim signoff/rxfe.toml model --corner ss_hot` on a patched copy of commit 1336478).
