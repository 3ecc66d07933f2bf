# Two logic instances in one model deck

Several independent loops in one deck would share ngspice's fixed cost per time point, so the four ramps were tried as four ring and logic instances under one top. A deck with two d_cosim instances of the Verilator library stopped with a segmentation fault at the start of the transient, after the warning "Duplicate value 1 in cm_irreversible() for instance alogicb". A second copy of the library under another file name, with its own .model card, failed the same way. d_cosim registers every instance at the same place in XSPICE's list of irreversible hybrids, which holds only one, so the second instance leaves an empty slot that the event loop then calls.

The model deck therefore keeps one loop, and the six runs stay separate decks, two at a time in child processes.
