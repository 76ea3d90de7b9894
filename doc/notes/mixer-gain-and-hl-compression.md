# Conversion gain over temperature and HL compression

The first circuit kept 0.12 dB of conversion gain at ss_hot and missed 14 dB at the band edges, and its HL range compressed 0.8 dB above LP. The mixer's Q3 legs carried about 30 ohm of rsil and NMOS each, close to 1/gm at 85 C, and four of six legs switched off in HL, so the mixer current fell in the range that should be linear.

Fix: every leg stays on in both ranges. In LP a 40 um NMOS shorts each leg's 60 ohm rsil (about 7 ohm left), which raised the LP gain by 3.5 dB at tt and by 3.2 dB at ss_hot. In HL the legs carry about twice the current through the full 60 ohm, and the LNA's HL de-Q is about 12 ohm (4 ohm rsil with an 80 um PMOS), so the HL conversion gain sits about 11 dB below LP at tt. The IF feed ifc gets a second 150 ohm branch in HL, so the switch collectors keep the same drop at the doubled current. The LP de-Q is 180 ohm, which lowered the noise figure by 0.14 dB at ss_hot.

Result on the schematic: conversion gain 20.0 dB at ss_hot and 18.3 dB at the worst band edge and crossing (ss_bcs_hot at 5742 MHz), and input compression at tt of -32.3 dBm in LP (24.3 dB small-signal gain) against -19.1 dBm in HL (13.1 dB) (`make compression`, schematic). The LP compression point fell 6.2 dB from the first circuit with the added gain; the specification sets no LP linearity row, and the nominal -40 dBm input keeps 7.7 dB of room. Since the LP gain rose, the largest test input now clips the IF in LP harder, and the conducting switch reaches -0.42 V; vce_max stays at 1.52 V or less.
