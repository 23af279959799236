# commands run side by side, at most a given number at once

proc pool_read {channel job} {
    global pool_logs pool_status pool_running
    append pool_logs($job) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set pool_status($job) [catch {close $channel} message]
    if {$pool_status($job)} {
        append pool_logs($job) $message \n
    }
    incr pool_running -1
}

# each job is {folder command log}; the command starts in its folder, its output goes to the
# log, and the exit status of each job is returned in order
proc run_pool {jobs limit} {
    global pool_logs pool_status pool_running
    array unset pool_logs
    array unset pool_status
    set pool_running 0
    set next 0
    set here [pwd]
    while {$next < [llength $jobs] || $pool_running > 0} {
        while {$pool_running < $limit && $next < [llength $jobs]} {
            lassign [lindex $jobs $next] folder command
            set ::env(SPICE_USERINIT_DIR) $folder
            cd $folder
            set pool_logs($next) ""
            if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
                set pool_logs($next) "$channel\n"
                set pool_status($next) 1
            } else {
                fconfigure $channel -blocking 0
                fileevent $channel readable [list pool_read $channel $next]
                incr pool_running
            }
            cd $here
            incr next
        }
        if {$pool_running > 0} {
            vwait pool_running
        }
    }
    set statuses {}
    for {set job 0} {$job < [llength $jobs]} {incr job} {
        write_file [lindex $jobs $job 2] $pool_logs($job)
        lappend statuses $pool_status($job)
    }
    return $statuses
}
