namespace eval ::warpipe::files {}

# write every file or none: each text goes to a temporary name first
proc ::warpipe::files::write_all {pairs} {
    set written {}
    try {
        foreach {path text} $pairs {
            file mkdir [file dirname $path]
            set temporary $path.tmp[pid]
            set channel [open $temporary w]
            fconfigure $channel -translation lf -encoding utf-8
            puts -nonewline $channel $text
            close $channel
            lappend written $temporary $path
        }
    } on error {message options} {
        foreach {temporary path} $written {
            file delete -force $temporary
        }
        return -options $options $message
    }
    foreach {temporary path} $written {
        file rename -force $temporary $path
    }
}

proc ::warpipe::files::read {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [::read $channel]
    close $channel
    return $text
}
