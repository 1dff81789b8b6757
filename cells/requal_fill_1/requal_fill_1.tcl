# requal_fill_1 layout: rails and bias rail, one site wide.

source [file join [file dirname [file normalize [info script]]] .. .. tech template.tcl]
namespace import requal::*

begin requal_fill_1 1
rails
finish
