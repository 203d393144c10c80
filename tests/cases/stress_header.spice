* stands for the kit's header, which the flattening must not read
.lib /nowhere/sky130.lib.spice tt
