# SNARL switch-network generator

namespace eval snarl::gen {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname $home]
}

foreach part {expression factor network dual proof cell xschem} {
    source [file join $snarl::gen::home $part.tcl]
}
unset part

package provide snarlgen 0.1

# Write TEXT to PATH, all or nothing, as write_files does
proc snarl::gen::write_file {path text} {
    write_files [list $path $text]
}

# Write every {path text} pair of FILES or none. Every path is checked
# before anything is made, every text is staged in a temporary file beside
# its path, and only then are the paths replaced, each old file kept until
# the last rename is done. A failure puts back what was replaced and removes
# what was made, so the folders are left as they were.
proc snarl::gen::write_files {files} {
    if {[llength $files] % 2} {
        error "write_files: the list of paths and texts is odd"
    }
    set paths [dict keys $files]
    if {[llength $paths] != [llength $files] / 2} {
        error "write_files: a path is given twice"
    }
    set full [lsort -unique [lmap path $paths {file normalize $path}]]
    if {[llength $full] != [llength $paths]} {
        error "write_files: two paths name the same file"
    }

    # Check every path and find the folders to make
    set missing {}
    foreach path $paths {
        foreach folder [check_path $path] {
            if {$folder ni $missing} { lappend missing $folder }
        }
    }

    # Make the missing folders
    set made {}
    foreach folder $missing {
        if {[catch {file mkdir $folder} message]} {
            RemoveFolders $made
            error "cannot make $folder: $message"
        }
        lappend made $folder
    }

    # Stage every text
    set staged {}
    foreach {path text} $files {
        set temporary "$path.tmp[pid]"
        set channel {}
        if {[catch {
            set channel [open $temporary w]
            lappend staged $temporary
            fconfigure $channel -translation lf -encoding utf-8
            puts -nonewline $channel $text
            close $channel
        } message]} {
            if {$channel ne {}} { catch {close $channel} }
            foreach file $staged { catch {file delete -force $file} }
            RemoveFolders $made
            error "cannot write $path: $message"
        }
    }

    # Replace each path, keeping the old file until every rename is done
    set done {}
    foreach path $paths temporary $staged {
        set backup "$path.old[pid]"
        if {[catch {
            set had [file exists $path]
            if {$had} { file rename -force $path $backup }
            lappend done [list $path $had $backup]
            file rename -force $temporary $path
        } message]} {
            set lost {}
            foreach entry [lreverse $done] {
                lassign $entry donePath had doneBackup
                if {$had} {
                    set undo [list file rename -force $doneBackup $donePath]
                } else {
                    set undo [list file delete -force $donePath]
                }
                if {[catch $undo]} { lappend lost $donePath }
            }
            foreach file $staged { catch {file delete -force $file} }
            RemoveFolders $made
            if {[llength $lost]} {
                error "cannot write $path: $message, and cannot put back [join $lost {, }]"
            }
            error "cannot write $path: $message"
        }
    }

    # Remove the old files
    set kept {}
    foreach entry $done {
        lassign $entry path had backup
        if {$had && [catch {file delete -force $backup}]} { lappend kept $backup }
    }
    if {[llength $kept]} {
        error "wrote every file, but cannot remove the old copy [join $kept {, }]"
    }
    return $paths
}

# Check that PATH can be written: it has a name, is no folder, does not end
# in /, and the nearest folder above it that exists is a folder. Returns the
# folders to make, outermost first.
proc snarl::gen::check_path {path} {
    if {$path eq {}} {
        error "cannot write a file with no name"
    }
    if {[file isdirectory $path]} {
        error "cannot write $path: it is a folder"
    }

    # Refuse a trailing / here, because file dirname and file normalize drop it
    if {[string index $path end] eq "/"} {
        error "cannot write $path: a path that ends in / names a folder"
    }
    set folder [file dirname $path]
    set above {}
    while {![file exists $folder] && [file dirname $folder] ne $folder} {
        set above [linsert $above 0 $folder]
        set folder [file dirname $folder]
    }
    if {![file isdirectory $folder]} {
        error "cannot write $path: $folder is not a folder"
    }
    return $above
}

# Check that FOLDER is a folder or can be made as one: neither it nor any
# folder above it may be a file
proc snarl::gen::check_folder {folder} {
    set above $folder
    while {![file exists $above]} {
        set parent [file dirname $above]
        if {$parent eq $above} { break }
        set above $parent
    }
    if {[file exists $above] && ![file isdirectory $above]} {
        if {$above eq $folder} {
            error "cannot write to $folder: it is a file"
        }
        error "cannot write to $folder: $above is a file"
    }
}

# Remove the folders of FOLDERS that write_files made, deepest first
proc snarl::gen::RemoveFolders {folders} {
    foreach folder [lreverse $folders] {
        catch {file delete $folder}
    }
}

# Folder of the kit, read from PDK_ROOT
proc snarl::gen::kit {} {
    global env
    if {![info exists env(PDK_ROOT)] || [string trim $env(PDK_ROOT)] eq {}} {
        error "PDK_ROOT is not set; set it to the folder that holds sky130A"
    }
    set kit [file join $env(PDK_ROOT) sky130A]
    if {![file isdirectory [file join $kit libs.tech]]} {
        error "PDK_ROOT is $env(PDK_ROOT), which holds no sky130A"
    }
    return $kit
}
