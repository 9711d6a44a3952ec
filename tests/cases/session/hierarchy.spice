* Two inverters in a buffer: the instances of the inverter are hierarchy, not devices
.subckt inverter A Y VGND VPWR
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8 w={0.65 * 1} l=0.15
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 $ the pull-up
.ends
.subckt buffer A Y VGND VPWR
X1 A N VGND VPWR inverter
X2 N Y VGND VPWR inverter
.ends
