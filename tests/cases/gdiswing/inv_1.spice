* Stand-in for sky130_fd_sc_hd__inv_1 in the gdiswing tests
* Needs no kit models: its input is 1 fF to VGND and its output is tied to VGND through
* 1 Mohm, so that the node has a DC path.
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
CA A VGND 1f
RY Y VGND 1meg
.ends
