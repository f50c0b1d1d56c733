# Usage: tclsh model/model_mismatch.tcl [MODEL_LOG] [WORK]
# MODEL_LOG is the output of the model bench at a corner (its "name = value" lines give the
# fitted terms); without it the model's own defaults, the typical corner's, are used.

set sources {model/goolic_model.sv model/model_mismatch.sv}
set terms {c_vt_fc C_VT q_overshoot_fc Q_OVERSHOOT t_delay_ns T_DELAY i_offset_na I_OFFSET}
set log [lindex $argv 0]
set work [expr {[llength $argv] > 1 ? [lindex $argv 1] : "build/model"}]
file mkdir $work

# TERMS
# The fitted terms come from the log, else from the model's defaults; the mismatch always
# from the model's defaults.
set handle [open model/goolic_model.sv]
set model [read $handle]
close $handle
set text $model
if {$log ne ""} {
    set handle [open $log]
    set text [read $handle]
    close $handle
}
set fitted {}
foreach {name parameter} $terms {
    if {$log ne ""} {
        set pattern "^$name = (\\S+)\$"
    } else {
        set pattern "parameter real $parameter = (\\S+?),"
    }
    if {![regexp -line $pattern $text -> value] || ![string is double -strict $value]} {
        puts stderr "model_mismatch: no value of $parameter in [expr {$log ne "" ? $log : "model/goolic_model.sv"}]"
        exit 1
    }
    lappend fitted "-Pmodel_mismatch.$parameter=$value"
}
foreach parameter {SIGMA_VT SIGMA_COPY} {
    if {![regexp -line "parameter real $parameter = (\\S+?)," $model -> sigma($parameter)]} {
        puts stderr "model_mismatch: no default for $parameter in model/goolic_model.sv"
        exit 1
    }
}

# cap_cmim's matching in the kit, 1 % over sqrt(area / um2), for a 10 um x 9.8 um capacitor,
# which the C V_T term holds beside the sense threshold
set cap [expr {0.01 / sqrt(98.0)}]
set threshold [expr {sqrt($sigma(SIGMA_VT) ** 2 - $cap ** 2)}]

# CASES
# Each mismatch term alone, then all, and the nominal model with its delay terms removed,
# which gives the INL that the switching delay adds.
set cases [list \
    nominal     {-Pmodel_mismatch.DRAWS=1} \
    threshold   [list -Pmodel_mismatch.SIGMA_VT=$threshold] \
    capacitor   [list -Pmodel_mismatch.SIGMA_VT=$cap] \
    mirror      [list -Pmodel_mismatch.SIGMA_COPY=$sigma(SIGMA_COPY)] \
    all         [list -Pmodel_mismatch.SIGMA_VT=$sigma(SIGMA_VT) -Pmodel_mismatch.SIGMA_COPY=$sigma(SIGMA_COPY)] \
    no_delay    {-Pmodel_mismatch.T_DELAY=0.0 -Pmodel_mismatch.Q_OVERSHOOT=0.0 -Pmodel_mismatch.DRAWS=1}]

foreach {name overrides} $cases {
    set image [file join $work model_mismatch_$name.vvp]
    if {[catch {exec iverilog -g2012 -o $image {*}$fitted {*}$overrides {*}$sources} message]} {
        puts stderr "model_mismatch: iverilog failed for $name: $message"
        exit 1
    }
    if {[catch {exec vvp -n $image} output]} {
        puts stderr "model_mismatch: vvp failed for $name: $output"
        exit 1
    }
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {puts "${name}_$figure = $value"}
    }
}
