# ==============================================================================
# write_cell.tcl: draw one block from its script and write its GDS
# ==============================================================================
# Usage: magic -dnull -noconsole -rcfile <kit magicrc> write_cell.tcl <script.tcl> <cell> <out.gds>
lassign [lrange $argv end-2 end] script cell out
snap internal
source $script
load $cell
select top cell
puts "$cell bbox (um): [box values]"
gds write $out
quit -noprompt
