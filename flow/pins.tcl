# Decoder pin sides

# Put the segment outputs on the side that faces the mixers core
set_io_pin_constraint -direction output -region top:*
set_io_pin_constraint -direction input -region bottom:*
