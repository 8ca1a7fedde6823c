"""A small routed block holding every row cell of the library (and one bank macro),
placed and routed by OpenROAD-flow-scripts and signed off with OpenSTA and the kit's DRC/LVS decks."""
