# Device probes of the extracted mixer core

With the mixer core's layout listed in rxfe.toml, the operating-point record stopped with "no such device or model name q.xmixcore.xlobuf.xq6.qnpn13g2" (`signoff sim benches/records.toml operating_point --corner tt`).

Cause: signoff maps the probes of inner nets to the extracted netlist (v(xmixcore.xlobuf.emit) becomes v(xmixcore.xlobuf_emit)), but it leaves device probes as written. In the extracted cell the LO buffer's pair keeps its name only in the flattened form, Xlobuf_xq6 and Xlobuf_xq7, so the schematic path named no device.

Fix: the deck reads the pair as @q.xmixcore.xlobuf_xq6.qnpn13g2[ic] and @q.xmixcore.xlobuf_xq7.qnpn13g2[ic]. With the extracted cores at tt it gives Q1 at 2.93 mA (LP) and 7.74 mA (HL), and the LO buffer's tail split 50.2 % to Q6 when quiescent, from 0.2 % to 99.6 % over an LO period, as on the schematic.
