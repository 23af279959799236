# reStructuredText tables

proc list_table {title header rows} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1" ""]
    foreach row [concat [list $header] $rows] {
        set first 1
        foreach cell $row {
            lappend lines [string trimright "   [expr {$first ? {*} : { }}] - $cell"]
            set first 0
        }
    }
    return "[join $lines \n]\n"
}
