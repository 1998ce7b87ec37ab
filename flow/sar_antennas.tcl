# Antenna check of the routed SAR

read_db $::env(SAR_ODB)
check_antennas
