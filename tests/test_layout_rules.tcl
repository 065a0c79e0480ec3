# Layout rule check tests

set suite_name [file tail [info script]]
set suite_label "layout rule"
set suite_script test_layout_rules.py
source [file join [file dirname [file normalize [info script]]] python_suite.tcl]
