# ----------------------------------------------------------------------------
# plot.tcl    Datasheet picture of the drawn stage
# ----------------------------------------------------------------------------

# Magic draws every layer only with a display, so the make target runs this
# under a virtual X server.
set root [file dirname [file dirname [file normalize [info script]]]]
set gds  [file join $root build gds stage.gds]
set pnm  [file join $root build gds stage.pnm]
set png  [file join $root doc stage_layout.png]

if {![file exists $gds]} {
    error "missing $gds; run make layout first"
}

gds read $gds
load stage
select top cell
expand

# a small palette and a fixed width keep the committed picture small
plot pnm $pnm 700
exec convert $pnm -colors 32 -strip $png
file delete $pnm
puts "plot: $png"
quit -noprompt
