# Counter RTL: Yosys refuses the Gray-to-binary function

What failed: `yosys -p "read_verilog -sv rtl/goolic_counter.sv"` (Yosys 0.69, the one on
this machine) stopped with "syntax error, unexpected TOK_ID", first at the `i--` of the
function's loop and, once that was rewritten, at its `return b;`. Icarus had compiled the
same file without a warning, so neither the smoke test nor the convert bench saw it.

Cause: the built-in SystemVerilog reader of this Yosys takes neither the decrement
operator in a for loop nor `return` in a function.

Fix: the loop steps with `i = i - 1` and the function assigns its result to its name.
Yosys then reads and synthesises the counter at the product's window and with
WINDOW_CYCLES set to the convert bench's 10 (`chparam`), and the smoke test passes at
both windows. The counter's flow script is not built yet, so this was a scratch run of
Yosys alone.
