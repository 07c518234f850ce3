* netlist for the transistor counter: three inverters and two nands, 14 transistors
.subckt top VDDC VSS A Y
X1 A VSS VSS VDDC VDDC n1 tiny_inv
X2 n1 VSS VSS VDDC VDDC n2 tiny_inv
X3 n2 VSS VSS VDDC VDDC n3 tiny_inv
X4 n3 A VSS VSS VDDC VDDC n4 tiny_nand
X5 n4 n1 VSS VSS VDDC VDDC Y tiny_nand
.ends top
