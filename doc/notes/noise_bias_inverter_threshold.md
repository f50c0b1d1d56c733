# Noise bench: no bias point at the inverter's threshold on the upper branch

The plan for benches/noise.sp put IN where X equals the inverter's switching threshold
(X = Y), with the switched load still connected, and ran .noise there. That point does
not exist as a DC state. On the up sweep of IN (tt, 0.2 mV steps) X falls smoothly to
558 mV at IN = 393.1 mV, then the regeneration folds and X jumps to ~40 mV. The inverter
on its own (the stage's XIP/XIN sizes, swept alone at tt, 1.2 V) switches at X = 520 mV,
below the fold. So the "X = Y" point found by interpolation lay inside the jump, and an
operating point solved there could land on either branch.

Fix: the deck biases IN at trip_mv, where X = VDD/2 on the upper branch (tt: 391.3 mV,
1.8 mV before the fold; Y = 25 mV, switched load connected). A .nodeset holds the
operating point on that branch, and the deck prints upper_branch (1 when Y < VDD/2) so a
wrong branch shows. The same holds at slow and fast (Y = 16 and 36 mV there).
