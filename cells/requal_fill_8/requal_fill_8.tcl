# requal_fill_8 layout: rails and bias rail, eight sites wide.

source [file join [file dirname [file normalize [info script]]] .. .. tech template.tcl]
namespace import requal::*

begin requal_fill_8 8
rails
finish
