* unknown_cell: a top cell that instantiates a cell that no netlist defines
.subckt top P N VDD VSS
XMID P N VDD VSS nowhere
.ends top
