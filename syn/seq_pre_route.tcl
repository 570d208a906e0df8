# FILLER BEFORE ROUTING
# The kit's filler is clean only when placed before detailed routing, so it goes in here.
filler_placement $::env(FILL_CELLS)
check_placement -verbose
