"""Kit facts and rules: everything read or measured from $PDK_ROOT/ihp-sg13g2."""
