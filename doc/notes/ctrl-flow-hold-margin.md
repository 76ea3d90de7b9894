# Hold slack of the control logic

The control logic's flow closed with a hold slack of 0.099 ns at the fast library (1.65 V, -40 C, 5 % derate), the thinnest timing margin of the chip. The worst path is the serial shift register, where each flip-flop's Q drives the next D directly (shift[1] to shift[2]), so the data arrives one clock-to-output delay of about 80 ps after the clock. The flow's hold repair (repair_timing after the clock tree) inserts delay cells only until every path reaches HOLD_SLACK_MARGIN, which was 0.1 ns, and it stopped at 0.101 ns with three delay cells. The slack after routing therefore sat at the margin and not at any limit of the design.

HOLD_SLACK_MARGIN is now 0.3 ns. The repair inserts 36 sg13g2_dlygate4sd3_1 cells on the shift register, the bit counter, the code registers and the reset input, and the placed cells take 62 % of the fixed core instead of 45 %. The SDC is unchanged. The worst setup path runs from range_sel to the trim outputs between the sclk and sload edges, which the repair does not touch.

| Figure | Margin 0.1 ns | Margin 0.3 ns |
|---|---|---|
| setup slack, slow library (1.35 V, 125 C) | 1.562 ns | 1.563 ns |
| hold slack, fast library (1.65 V, -40 C) | 0.099 ns | 0.321 ns |
| routing violations | 0 | 0 |
| core utilization | 45 % | 62 % |

Both runs are `signoff sim signoff/rxfe.toml ctrl_flow` on commit a3dc05b, the second with the margin changed in flow/config.mk, and commit 822fbc1 gave the second run's figures again. They time the routed netlist with its extracted parasitics, one library at a time.
