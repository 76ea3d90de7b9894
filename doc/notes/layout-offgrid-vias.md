# Via cuts of the wrong size after a row moved

A change of the RF block's height failed the kit's DRC in the bias rows, with Via2 cuts 0.185 µm wide (V2.a) on the emitters of npn13G2 units (`signoff run signoff/rxfe_core.toml --only drc,lvs`).

Cause: the emitter of an npn13G2 cell is centred 7.5 nm below the cell's origin, off the 5 nm grid, and the via arrays are centred on it. Each edge of a cut was snapped on its own when the layout was written, so a cut came out one grid step narrow whenever its row landed at such an offset. The earlier heights of the rows had hidden it.

Fix: cuts are written with the lower left corner snapped and their exact size kept. The RF block also snaps the offsets by which it moves its rows.
