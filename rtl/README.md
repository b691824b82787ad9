# RTL

The Verilog of the digital side, compared bit for bit with the reference model in Icarus, belongs here. It is not written yet and stands in `signoff/pending`.
