"""Cell generators for the esthold library (Hdl21, IHP SG13G2).

Each cell module cells/NAME.py defines `module` (the Hdl21 module of the
cell), `columns`, `groups`, `copies` and optionally `tracks`; the netlist step
(`python -m cells.netlist NAME`) turns it into build/cdl/NAME.cdl and
build/stick/NAME.json (doc/stick.md).
"""
