# PINS
# Tester pins face the pads and the outputs face the level shifters. Pins on the east
# and west edges sat on Metal3 beside the power ring's via stacks, and the router left a
# spacing violation there.
set_io_pin_constraint -pin_names {tck tdi trst_n pd} -region bottom:*
set_io_pin_constraint -pin_names {test_en sel_vbg sel_vbe} -region top:*
