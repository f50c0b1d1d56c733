# NBL.a at the end taps of each N-well row

What failed: the kit's DRC deck reported NBL.a (nBuLay narrower than 1 um) at the first
and the last ntap1 of every PMOS row in the stages and the PARK logic. The mirror's taps
were clean.

Cause: the deck generates a buried layer 1 um inside every N-well edge and joins it with
the nBuLay that ntap1 draws 0.24 um around its tap. The end taps stood 0.5 um from the
well's edge, so their nBuLay stuck out of the generated one and left slivers.

Fix: the taps of a row start and end at least 1.3 um inside the well, which puts their
nBuLay inside the generated one.
