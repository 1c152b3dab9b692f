# Filler cells go in before detailed routing, so the router sees them and
# leaves no violation against their shapes.
filler_placement $::env(FILL_CELLS)
check_placement
