"""Cell views written from the layout and the characterization: LEF, Liberty, Verilog, datasheets."""
