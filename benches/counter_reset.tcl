set sources {rtl/goolic_counter.sv model/goolic_model.sv tb/goolic_counter_reset_tb.sv}
set top goolic_counter_reset_tb
set figures {unknown_outputs}
set run_limit 900                     ;# s, the run takes seconds alone

source [file join [file dirname [info script]] lib icarus_bench.tcl]
