# LNA current against supply, and the replica's collector voltage

The supply_step bench at the crossings showed the settled LP current 12% lower at 1.6 V than at 1.4 V at ff with bcs passives and 85 C (2.33 against 2.65 mA on the extracted core, `signoff sim benches/records.toml supply_step --corner ff_hot_low`), and the trim command missed itrim_hl_mc at ff_cold (6.48% at sample 29, extracted core). An operating point at both supplies (schematic) gave the cause. The replica sat at VCE of vcc less the 0.25 V reference drop (1.37 V at 1.6 V), Q1 at vcc less one VBE (0.86 V). At the higher VCE the replica's base current fell 30% from 1.4 to 1.6 V while Q1's fell 9%, so the two base-feed drops parted by 4 mV and the Q1-to-replica ratio fell from 9.66 to 8.66. The same mismatch made the slow tail of the supply step.

Fix: the replica sits under its own cascode (one npn13G2 of Nx = 2, the density of Q2), whose base is fed from vcc through 16 kohm, ten times Q2's base feed. The replica then has Q1's collector-emitter voltage at any supply, and its cascode keeps about 0.22 V of forward base-collector bias, which is far from saturation. The ratio now holds within 0.1% from 1.4 to 1.6 V at ff_hot_low, ff_cold and ss_cold (schematic operating points), and the supply step reads at most 11% peak and 75 ns at tt, ss_hot and ff_cold (schematic).
