# Finish log checks

namespace eval extraction {

    # Faults in the log of a finish run. OpenRCX warns with RCX-0111 when the
    # routes of a net close a loop on a pin, and then goes on to write
    # parasitics for that net that are wrong, so every such warning is a
    # fault that names the net and the pin. An RCX-0111 line that cannot be
    # read, any other warning or error of OpenRCX, a log without the end of
    # the extraction and a log without the closing line are faults too.
    proc finish_faults {text} {
        set faults {}
        foreach line [split $text \n] {
            set line [string trim $line]
            if {[regexp {^\[(WARNING|ERROR) (RCX-\d+)\]} $line -> kind code] && $code ne "RCX-0111"} {
                lappend faults "OpenRCX: [string tolower $kind] $code, which a clean extraction never gives: $line"
                continue
            }
            if {[string first RCX-0111 $line] < 0} {
                continue
            }
            if {[regexp {^\[WARNING RCX-0111\] Net \d+ (\S+) has a loop at (x=\S+ y=\S+) , on iterm (\S+)\.$} \
                    $line -> net place pin]} {
                lappend faults "OpenRCX: net $net has a loop on pin $pin at $place, so its parasitics are wrong"
            } else {
                lappend faults "OpenRCX: a loop warning that cannot be read: $line"
            }
        }
        if {![regexp -line {^\[INFO RCX-0443\] \d+ nets finished$} $text]} {
            lappend faults "the log has no end of the extraction"
        }
        if {![regexp -line {^block: wrote \S+\.odb$} $text]} {
            lappend faults "the log has no closing line, OpenROAD stopped early"
        }
        return $faults
    }
}
