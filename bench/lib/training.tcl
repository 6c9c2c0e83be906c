source [file join [file dirname [file normalize [info script]]] blocks.tcl]
package require json

namespace eval training {}

proc training::python {} {
    set python [file join $slice::root build venv bin python]
    if {![file executable $python]} {
        error "training: no Python at $python; run make venv"
    }
    return $python
}

# Runs a command from the project's root with its output in NAME.log in the work folder.
# A non-zero exit is an error that quotes the log's last lines.
proc training::run {name args} {
    set log [file join $spice::workdir $name.log]
    set here [pwd]
    cd $slice::root
    set cpu [spice::children_cpu]
    set status [catch {exec {*}$args >& $log}]
    blocks::charge $name [expr {[spice::children_cpu] - $cpu}]
    cd $here
    set text [spice::read_file $log]
    if {$status} {
        set tail [join [lrange [split [string trimright $text] \n] end-9 end] \n]
        error "training: $name failed:\n$tail"
    }
    return $text
}

# The `name = number` lines of a command's output, as a dict.
proc training::figures {text} {
    set figures [dict create]
    foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        if {![string is double -strict $value]} {
            error "training: $name = '$value' is not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

proc training::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "training: no figure $name"
    }
    return [dict get $figures $name]
}

# MODEL AND TRAINING

# Block runs and the model's fit of one corner. Returns the corner file.
proc training::fit {corner} {
    blocks::run_all
    set params [file join $spice::workdir corner.json]
    run fit [python] -m model fit $spice::workdir --corner $corner --out $params
    return $params
}

# The committed corner file of a corner (model/corners), copied into the work folder as
# NAME.json, so that the run records what it trained on.
proc training::committed {corner {name committed}} {
    set source [file join $slice::root model corners $corner.json]
    if {![file exists $source]} {
        error "training: no committed corner file $source"
    }
    if {![regexp {"corner":\s*"(\w+)"} [spice::read_file $source] -> named] || $named ne $corner} {
        error "training: $source is not the corner file of $corner"
    }
    set params [file join $spice::workdir $name.json]
    file copy -force $source $params
    return $params
}

# One training of the logic on the cycle model and the model's eye at the trained DAC lines.
# The model's own choice of CTLE code sets the bench clock: the best sampling instant of
# that code's eye, which the cycle model holds for every code, as a set clock on a card
# would. The logic then chooses its code on its own counts, and the eye is read at the
# logic's code at that instant. Logs and the training folder carry the prefix, so that two
# trainings can share a work folder. Returns a dict of the corner file, the training result
# (train.json), the eye's figures and its printed text, the model's choice, the logic's
# code (ctle_code), the model's (model_ctle_code) and the set instant (sampling_time_ps).
# With plot, the eye and its bathtub go to that PNG. Extra arguments go to the model's eye
# command.
proc training::train {params corner {prefix ""} {plot ""} args} {
    set workdir $spice::workdir
    set python [python]
    set choice [figures [run ${prefix}choose $python -m model choose $params]]
    set model_code [expr {int([figure $choice ctle_code])}]
    set time_ps [figure $choice sampling_time_ps]

    set trained [file join $workdir ${prefix}train]
    run ${prefix}train make -s -C logic train PARAMS=$params TRAIN_DIR=$trained SAMPLING_PS=$time_ps \
            BUILD=[file join $workdir ${prefix}logic]
    set train_file [file join $trained train.json]
    set result [json::json2dict [spice::read_file $train_file]]
    if {![dict get $result passed]} {
        error "training: the logic did not train at $corner: [dict get $result cause]"
    }
    set code [dict get $result ctle_code]
    if {$code ni {0 1 2 3}} {
        error "training: $train_file gives CTLE code '$code'"
    }
    set command [list $python -m model eye $params --train $train_file --sampling-time-ps $time_ps {*}$args]
    if {$plot ne ""} {
        lappend command --plot $plot
    }
    set text [run ${prefix}eye {*}$command]
    return [dict create params $params train_file $train_file train $result eye [figures $text] \
            eye_text $text choice $choice ctle_code $code model_ctle_code $model_code \
            sampling_time_ps $time_ps]
}

# The eye of one corner file at the lines and the set sampling instant of a training, which
# may be another file's. Extra arguments go to the model's eye command.
proc training::apply {trained params name args} {
    return [figures [run $name [python] -m model eye $params --train [dict get $trained train_file] \
            --sampling-time-ps [dict get $trained sampling_time_ps] {*}$args]]
}

# The model's PRBS7 eye at the trained lines against the smallest sub-eye of the
# transistor lane, in mV.
proc training::compare {trained transistor_mv} {
    return [apply $trained [dict get $trained params] compare --transistor-mv $transistor_mv]
}
