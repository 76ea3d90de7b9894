* rxfe_top less its core, wired with the deck's node names
* A deck that includes this places xcore itself, because signoff maps the inner nets of a
* drawn cell to its extracted netlist only behind an instance written in the deck.
xmixcore vcc 0 lna_out rfsh loin lop lon ifp ifn ifc vb vblo range rxfe_mixer_core
xlg lgin base rxfe_coil l=1.35n f0=5.8g
xls emit 0 rxfe_coil l=0.22n f0=5.8g
xlload vcclna lna_out rxfe_coil l=0.7n f0=5.8g
xlrf rfsh 0 rxfe_coil l=10n f0=5.8g
xlifp ifp ifc rxfe_coil l=15n f0=644meg
xlifn ifn ifc rxfe_coil l=15n f0=644meg
