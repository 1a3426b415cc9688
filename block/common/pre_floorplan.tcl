# Connect supplies first: an instance made dont_touch afterwards keeps its VDD/VSS unconnected
# otherwise (KIT_NOTES §5). Then freeze the hand-made ring so the flow neither resizes it nor swaps
# our C-element for a kit cell.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch [get_cells *]
