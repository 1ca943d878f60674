# ------------------------------------------------------------------
# environment.tcl  What signoff hands a command bench
# ------------------------------------------------------------------
# The caller defines fail, which reports and exits.
namespace eval environment {}

# Each named variable must be set, the header and netlist readable,
# SIGNOFF_VDD a supply voltage and each tool on the path.
proc environment::check {names tools} {
    foreach name $names {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $::env($name)]} { fail "cannot read $name ($::env($name))" }
    }
    if {![string is double -strict $::env(SIGNOFF_VDD)] || $::env(SIGNOFF_VDD) <= 0} {
        fail "SIGNOFF_VDD is not a supply voltage: '$::env(SIGNOFF_VDD)'"
    }
    foreach tool $tools {
        if {[auto_execok $tool] eq ""} { fail "$tool is not installed" }
    }
}
