# Convert bench on the extracted core: 6.6 CPU minutes, over its 5

What failed: once the drawn core was merged, signoff simulates the extracted core in
every bench. The convert bench with windows of 17 bench-clock cycles then took 6.6 CPU
minutes at tt (4.9 on the schematic of the same stage), and `make convert IIN=20n` took
6.6 CPU minutes (4.8 before).

Cause: the extracted core's capacitances make every time step dearer. A converter
period cost 2.9 CPU seconds at 2 uA and 3.7 at 20 nA, against 2.1 and 2.7 on the
schematic. The frequency hardly moved (10.11 MHz against 10.03 MHz at tt).

Fix: the window is 10 bench-clock cycles instead of 17, so the three windows with their
gaps last 56 cycles instead of 77 (9.8 us at 6 MHz). Each window still holds about
17 converter edges at tt and 14 at slow, and the three windows meet the ring at
drifting phases at every corner. The figures after the change are in the README.
