* Stand-in for mu_gdimux2_1 whose output never leaves VGND
* Y is tied to VGND through 1 kohm whatever the inputs, so voh_v is 0 V and fails every
* locked gdimux_voh row.
.subckt mu_gdimux2_1 A B S VGND VNB VPB VPWR Y
RY Y VGND 1k
.ends
