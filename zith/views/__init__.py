"""Views written from the cell data and our characterisation: Liberty (liberty.py), LEF, Verilog, datasheet;
and the calibration of the characteriser against the kit's Liberty (calibrate.py)."""
