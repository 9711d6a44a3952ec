* A netlist with no MOS device: a resistive divider
.subckt divider A Y VGND
R1 A Y 1k
R2 Y VGND 1k
C1 Y VGND 5f
.ends
