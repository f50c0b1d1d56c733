set sources {rtl/goolic_counter.sv model/goolic_model.sv tb/goolic_counter_tb.sv}
set top goolic_counter_tb
set figures {failures listed_misses}
set run_limit 900                     ;# s, the run takes under a minute alone

source [file join [file dirname [info script]] lib icarus_bench.tcl]
