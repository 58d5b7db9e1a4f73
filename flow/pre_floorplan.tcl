# Register clock buffer
# The flow removes buffers that synthesis left before placement, this one included, which would
# put the sequencer's twelve clock sinks back on the core's clock port.
set_dont_touch [get_cells register_buffer]
