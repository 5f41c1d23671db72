"""Views and reports: Liberty, Verilog with specify delays and the comparison."""
