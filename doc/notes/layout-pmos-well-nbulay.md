# nBuLay notch at the PMOS wells

The first drawn core failed the kit's DRC deck on NBL.a (nBuLay narrower than 1 um) at the well of each PMOS, in `signoff run signoff/rxfe_core.toml --only drc`.

Cause: the deck generates nBuLay 1 um inside any NWell wide enough, and adds it to the nBuLay that the ntap1 PCell draws. The first well rectangle ended 0.24 um beyond the tie, so the two nBuLay shapes overlapped by a fraction of a micron and left a notch.

Fix: the well around each PMOS and its tie now extends 1.6 um beyond the tie on every side, so the generated nBuLay covers the tie's own. The deck has reported no NBL rule since.
