# ============================================================================
# simrot_osc_lef.tcl  --  abstract of the macro, Magic
# ============================================================================

# Read the GDS as drawn, so the PCells keep their own layers
gds readonly true
gds read build/gds/simrot_osc.gds
load simrot_osc

# Top-cell labels become the pins, the rest obstructions
select top cell
port makeall
lef write build/lef/simrot_osc.lef -hide
quit -noprompt
