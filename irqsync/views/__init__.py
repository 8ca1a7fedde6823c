"""Cell views written from the layout and the CDL: LEF (and, later, Liberty, Verilog, datasheet)."""
