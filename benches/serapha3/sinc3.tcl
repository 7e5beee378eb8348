#!/usr/bin/env tclsh
# Serapha3 sinc3 bench: the decimator on SCLK around the variant's model, with its reset test

source [file join [file dirname [info script]] .. sinc3.tcl]

set sinc3::model {model serapha3.sv}
set sinc3::defines {-DSERAPHA3}
set sinc3::scratch serapha3_sinc3

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    sinc3::main
}
