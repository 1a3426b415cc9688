# Connect the supplies of every instance, ours included, before the floorplan.
# Nothing is made dont_touch: our cells have footprints no kit cell has, so the flow cannot swap them,
# and it must be free to buffer the high-fanout acknowledge and reset nets (the kit's max fanout is 8;
# a dont_touch load makes repair_design stop with RSZ-3006).
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
