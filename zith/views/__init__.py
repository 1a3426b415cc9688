"""Views written from the cell data and our characterisation: Liberty (liberty.py), LEF, Verilog, datasheet."""
