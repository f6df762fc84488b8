# abstract of a top cell from its built GDS, run by magic from the project's root with CELL set

set cell $::env(CELL)
gds readonly true
gds read build/gds/$cell.gds
load $cell
cellname writeable $cell true
select top cell

# port tables
set tables(vetsample) {
    vdd inout power metal4
    vss inout ground metal1
    vin input analog metal2
    clk input clock metal2
    en input signal metal2
    iref input analog metal2
    vout output analog metal2
}
set tables(vetsample_pd) {
    vdd inout power metal4
    vss inout ground metal1
    vinp input analog metal2
    vinn input analog metal2
    clk input clock metal2
    en input signal metal2
    iref input analog metal4
    voutp output analog metal2
    voutn output analog metal2
}
set ports $tables($cell)
foreach {name class use layer} $ports {
    port $name class $class
    port $name use $use
}

# magic's obstruction of a layer stops at the extent of that layer's shapes, so obstruction is
# painted over the whole outline; it replaces the top cell's own metal below metal 4, so each pin's
# metal is painted back under its label, and lef write -hide then cuts the pins out with their spacing
foreach type {obsli obsm1 obsm2 obsm3 obsm4 obsm5} {
    tech unlock $type
    select top cell
    paint $type
}
foreach {name class use layer} $ports {
    findlabel $name
    paint $layer
}

file mkdir build/lef
lef write build/lef/$cell.lef -hide
quit -noprompt
