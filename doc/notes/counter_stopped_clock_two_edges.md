# Counter: a clock that stops mid-window reads two edges fewer than it made

What failed: the smoke test first expected a clock that stops mid-window to read the
edges it made within one count; the counter read 12206 for 12208 edges.

Cause: the window reaches the clk_cco domain through a two-flop synchroniser. Its first
two clk_cco edges after the window opens only move the window through the synchroniser,
and are made up at the close by the two edges that pass before the closed window gets
through. A clock that stops mid-window never makes those closing edges, so its code is
the edges it made less two. With a running clock the count is exact (the edges inside
the window, within one count).

Fix: none in the logic (it is the cost of synchronising the window, and the code is
still the clock's own partial count, never a stale one); the header comment of
rtl/goolic_counter.sv states it, and the smoke test accepts edges - 2 .. edges for the
stopped clock.
