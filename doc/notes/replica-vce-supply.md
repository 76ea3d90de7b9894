# LNA current against supply at fast and hot

The supply_step bench at the crossings showed the settled LP current 12% lower at 1.6 V than at 1.4 V at ff with bcs passives and 85 C (2.33 against 2.65 mA on the extracted core, `signoff sim benches/records.toml supply_step --corner ff_hot_low`), against 5% to 7% at the four corners. An operating point at both supplies (schematic) gave the cause. The replica sits at VCE of vcc less the 0.25 V reference drop (1.37 V at 1.6 V), Q1 at vcc less one VBE (0.86 V). Hot and fast, the replica's base current fell 30% from 1.4 to 1.6 V while Q1's fell 9%, so the two base-feed drops parted by 4 mV and the Q1-to-replica ratio fell from 9.66 to 8.66.

Not mended. Equal collector voltages need a cascode on the replica, and at 1.4 V and ss_cold there is no room for one under the reference drop. The peak row of supply_step holds with 0.9% to spare at that crossing (24.1%), and the trim rows at ff_cold (1.6 V) carry this drift. It is listed as open in the design review.
