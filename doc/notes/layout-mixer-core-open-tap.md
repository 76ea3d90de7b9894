# Open ground tap of the IF common-mode capacitor

The first drawing of rxfe_mixer_core did not match its schematic: `signoff extract signoff/rxfe_mixer_core.toml rxfe_mixer_core` reported 29 nets in the layout against 28 in the schematic, with the bottom plate of one cap_cmim on a net of its own and port gnd short of one bottom plate.

Cause: the bottom plate of xcifc is tapped on its east edge, 42 µm below the cell's lowest ground bus, and the Metal4 line from that tap ran east to the ground trunk with a via array where the trunk was expected. The Metal3 trunk started at the ground bus and ended above the tap, so the via array landed on nothing.

Fix: the ground trunks start 6 µm below the ground bus, which takes in the tap's line. LVS then matched on the first run.
