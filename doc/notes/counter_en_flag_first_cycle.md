# Counter: an EN-low pulse in a window's first cycle was not flagged

What failed: the first cut of rtl/goolic_counter.sv cleared the EN-low flag on the
bench-clock edge that ends a window's first cycle (a registered "start" strobe). An EN-low
pulse that both began and ended inside that first cycle set the flag, and the clear at
the end of the cycle then wiped it: the window's code was marked valid although EN had
been low during it.

Cause: the clear came one cycle after the window had opened, not at the opening edge.

Fix: the flag is cleared by the edge that opens the window (decoded from the next phase,
`start_nx`), so every EN-low moment inside the window sets it after the clear. The smoke
test tb/goolic_counter_smoke_tb.sv has the case "EN pulse in the first cycle" (50 ns of EN
low a quarter cycle into a window, VALID must stay low); with the old clear it fails.
