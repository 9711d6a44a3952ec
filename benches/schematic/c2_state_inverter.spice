* c2_state_inverter: mu_c2_1 with its select driven apart from the stored node, for the form study
* As mu_c2_1, the state selects NAND(A, B) while Y = 0 and NOR(A, B) while Y = 1, but a
* fourth inverter makes YB = !Y for the gates that mu_c2_1 drives from X itself. X then
* never falls or rises through a device whose gate is its own drain.
* Every device is 0.42 um wide and every pfet is pfet_01v8_hvt. The form is not drawn.
.subckt c2_state_inverter A B VGND VNB VPB VPWR Y

* Form NAND(A, B) and NOR(A, B)
XMNNA ND A N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNNB N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPNA ND A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPNB ND B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNRA NR A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNRB NR B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPRA NR A P1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPRB P1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* Select by the state
XMNT0 X YB ND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPT0 X Y ND VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNT1 X Y NR VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPT1 X YB NR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* Restore the output and drive the select
XMNO Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPO Y X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNI YB Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPI YB Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
