# Namib-Bias drawn core, run by make from build/layout with the kit's Magic rc file
set here [file dirname [file normalize [info script]]]
set cells {nb_ls nb_pump nb_nov nb_comp}
source [file join $here draw.tcl]

foreach cell $cells {
    source [file join $here $cell.tcl]
    draw_$cell
}

# GDS for the layout plots only, signoff reads the .mag files
foreach cell $cells {
    load $cell
    gds write $cell.gds
}

quit -noprompt
