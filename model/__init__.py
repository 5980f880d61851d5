"""saulna's core as a Verilog-A model (saulna.va), its fit (fit.py) and its bench (bench.py,
run by signoff as the command bench `model`: `python3 -m model.bench`)."""
