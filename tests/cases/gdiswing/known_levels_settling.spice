* Known-level stand-in for mu_gdimux2_1 that settles slowly, for the deck's load and sample time
* As known_levels_late.spice, with a divider of 1 Mohm over 3 Mohm, 750 kohm seen from Y. The
* deck's 2 fF and the inv_1 stand-in's 1 fF are all the load, so Y settles with
* tau = 750 kohm x 3 fF = 2.25 ns toward three quarters of the state's share of VPWR. The
* source switches as an input edge crosses vdd/2, 40 ps into its ramp, so Y has settled for
* 5.96 ns when the deck samples it, and keeps e^(-5.96/2.25) = 0.07073 of its distance from
* the new level. At 1.6 V the levels of known_levels_late.spice are 0.060, 0.180, 0.300 and
* 0.420 V for the 0 states and 1.140, 1.020, 0.900 and 0.780 V for the 1 states, and each
* sample follows from the one before:
*
*   event  change       sample
*   9      A fall, 001  0.3078 V, from the events before
*   10     B rise, 011  0.900 - (0.900 - 0.3078) x 0.07073 = 0.8581 V
*   11     A rise, 111  0.780 + (0.8581 - 0.780) x 0.07073 = 0.7855 V
*   12     B fall, 101  0.420 + (0.7855 - 0.420) x 0.07073 = 0.4459 V
*   13     B rise, 111  0.780 - (0.780 - 0.4459) x 0.07073 = 0.7564 V, the lowest 1
*   14     S fall, 110  1.020 - (1.020 - 0.7564) x 0.07073 = 1.0014 V
*   15     B fall, 100  1.140 - (1.140 - 1.0014) x 0.07073 = 1.1302 V
*   16     S rise, 101  0.420 + (1.1302 - 0.420) x 0.07073 = 0.4702 V, the highest 0
*
* The deck must give vol_v = 0.4702 V and voh_v = 0.7564 V. Without its 2 fF it gives
* about 0.420 V and 0.780 V.
.subckt mu_gdimux2_1 A B S VGND VNB VPB VPWR Y
BSOURCE source VGND V=V(VPWR,VGND)*(V(S,VGND)>V(VPWR,VGND)/2
+ ? (V(B,VGND)>V(VPWR,VGND)/2 ? (V(A,VGND)>V(VPWR,VGND)/2 ? 0.65 : 0.75) : (V(A,VGND)>V(VPWR,VGND)/2 ? 0.35 : 0.25))
+ : (V(B,VGND)>V(VPWR,VGND)/2 ? (V(A,VGND)>V(VPWR,VGND)/2 ? 0.85 : 0.15) : (V(A,VGND)>V(VPWR,VGND)/2 ? 0.95 : 0.05)))
RTOP source Y 1meg
RBOTTOM Y VGND 3meg
.ends
