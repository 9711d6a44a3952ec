* Stand-in for mu_gdimux2_1 whose output never leaves VPWR
* Y is tied to VPWR through 1 kohm whatever the inputs, so vol_v is vdd and fails every
* locked gdimux_vol row.
.subckt mu_gdimux2_1 A B S VGND VNB VPB VPWR Y
RY Y VPWR 1k
.ends
