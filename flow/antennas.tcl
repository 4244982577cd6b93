read_db $::env(RESULTS)/6_final.odb
puts "antenna_nets = [check_antennas]"
