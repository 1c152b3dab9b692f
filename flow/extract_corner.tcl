# Parasitics of the routed sequencer at one corner
# The rules file holds one nominal model, so each corner scales it
# (RC_FACTOR above 1 for slow, below 1 for fast).
read_db $::env(FINAL_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set factor $::env(RC_FACTOR)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $::env(CORNER_SPEF)

# Antenna check of the final layout
set antennas [check_antennas]
puts "antenna_violations = $antennas"
