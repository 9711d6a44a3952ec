* A buffer written with M elements, one of them a 5 V nfet that the session does not load
.subckt buffer A Y VGND VPWR
M1 N A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
M2 N A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
M3 Y N VGND VGND sky130_fd_pr__nfet_g5v0d10v5
+ w=0.65 l=0.5
M4 Y N VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
