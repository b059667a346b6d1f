# Clock pin placement

# Place ck312 at the middle of the bottom edge, under the clock tree's root. The lane outputs
# carry the whole clock insertion delay into a half-period path, and a pin far from the root
# adds its port wire to that delay.
set block [ord::get_db_block]
set die [$block getDieArea]
set microns [$block getDbUnitsPerMicron]
set middle [expr {([$die xMin] + [$die xMax]) / 2.0 / $microns}]
set_io_pin_constraint -pin_names {ck312} -region bottom:[expr {$middle - 20}]-[expr {$middle + 20}]
