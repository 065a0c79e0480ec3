# Datasheet script tests

set suite_name [file tail [info script]]
set suite_label "datasheet"
set suite_script test_datasheet.py
source [file join [file dirname [file normalize [info script]]] python_suite.tcl]
