# LO amplitude floor at the switch bases

The conversion gain hardly follows the LO drive, so a weak or lopsided LO route in the drawn mixer core would still pass the gain rows. The lo_drive testbench therefore reads the LO at the two switch bases (v(xmixcore.xmixer.b4) and v(xmixcore.xmixer.b5)) in LP with -5 dBm of LO at 5152 MHz and the RF at -40 dBm at 5796 MHz, as chain_lp drives it. Each base is read by a single-bin DFT at the LO over IF periods 8 to 12 (12.4 to 18.6 ns), which hold exactly 32 LO and 36 RF periods, so the RF leaves the LO bin. At tt the amplitudes are then within 0.1 % of their value at 24 IF periods, and at ff_cold, the slowest to settle, they still drift by about 0.1 % an IF period as the bias settles.

The floor comes from chain_lp with the LO lowered in steps, each level read once by chain_lp and once by lo_drive. The smaller base amplitude is taken at each level, and the loss is against the gain at -5 dBm.

| LO available | tt: smaller base | tt: gain | tt: loss | ss_hot: smaller base | ss_hot: gain | ss_hot: loss |
|---|---|---|---|---|---|---|
| -5 dBm | 226.6 mV | 24.93 dB | 0 | 201.2 mV | 19.86 dB | 0 |
| -11 dBm | 156.3 mV | 24.87 dB | 0.05 dB | 131.5 mV | 19.66 dB | 0.20 dB |
| -13 dBm | 132.8 mV | 24.76 dB | 0.17 dB | 110.1 mV | 19.41 dB | 0.45 dB |
| -15 dBm | 110.6 mV | 24.57 dB | 0.35 dB | 90.6 mV | 18.97 dB | 0.89 dB |
| -17 dBm | 90.6 mV | 24.26 dB | 0.67 dB | 73.6 mV | 18.24 dB | 1.62 dB |
| -19 dBm | 73.3 mV | 23.74 dB | 1.18 dB | 59.2 mV | 17.13 dB | 2.73 dB |

Interpolated linearly between levels, the gain has fallen 0.5 dB at 101 mV at tt and at 108 mV at ss_hot, where the thermal voltage is larger and the pair switches less sharply. The row lo_drive_min holds the smaller base amplitude at 110 mV or more at every corner. With -5 dBm of LO the smallest is 196.4 mV (ss_cold), so a route may lose about 5 dB of LO before the row trips. Code 7, which the production trim holds at tt, moves the base amplitudes by less than 0.4 mV.

Each level is `signoff sim signoff/rxfe.toml chain_lp --corner C --at lo=EMF` and the same with lo_drive, where EMF is the peak of the 50 Ω source (0.35566 V for -5 dBm), on commit 0bf720b. The LNA core is the extracted layout, and the mixer and LO buffer are schematics with estimated wire loads.
