# Unequal widths of the I and Q phases

The first receiver run with the blocks joined gave an I/Q gain error of 0.30 dB at tt (rx_bb on the extracted LNA core with the second IF as schematics, `signoff sim signoff/rxfe_rx.toml rx_bb --corner tt`, the tree of commit d22dc2e before the fix), against 0.25 dB. The short LO2 bench showed why: p0 and p180 were 23.6 % of the period wide and p90 and p270 21.7 %, while the spacing of the pulse centres was within 0.05 degrees of a quarter period. The mixing phase was right, but the Q pulses were narrower, so Q converted less.

Each 25 % phase is the NOR of two 50 % phases and the disable, and rises when the last PMOS of its series stack turns on. In every gate i or its inverse drove the PMOS next to the output and q or its inverse the one in the middle of the stack. p0 and p180 start on an edge of i, through the PMOS next to the output, and p90 and p270 start on an edge of q, through the middle PMOS, which has to charge the node between the two devices as well. So p90 and p270 rose later and ended at the same time.

In p90 and p270 the two PMOS now swap places, so the input that starts each phase always drives the PMOS next to the output. The four phases are then 23.07, 23.18, 23.09 and 23.17 % wide at LO 5089 MHz, and the I/Q gain error at baseband is 0.007 dB (lo2_short and rx_bb at tt on commit 08422a2, schematic second IF).
