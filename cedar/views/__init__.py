"""Library views generated from the layout and the schematic: LEF abstracts, Verilog models."""
