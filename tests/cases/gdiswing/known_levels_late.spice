* Known-level stand-in for mu_gdimux2_1 in the gdiswing deck, extremes visited last
* A behavioural source gives a share of VPWR for each input state, read at vdd/2, and a
* resistive divider of 10 kohm over 30 kohm passes three quarters of it to Y. The share of
* each 0 state rises, and of each 1 state falls, in the order of the walk's first visits:
*
*   A B S  Y   share   first visit
*   0 0 0  0   0.05    event 2
*   0 1 0  0   0.15    event 3
*   0 0 1  0   0.25    event 7
*   1 0 1  0   0.35    event 8
*   1 0 0  1   0.95    event 1
*   1 1 0  1   0.85    event 4
*   0 1 1  1   0.75    event 10
*   1 1 1  1   0.65    event 11
*
* The load is at most 3 fF, so Y settles in tens of ps. At 1.6 V the deck must give
* vol_v = 0.35 x 0.75 x 1.6 = 0.420 V and voh_v = 0.65 x 0.75 x 1.6 = 0.780 V.
.subckt mu_gdimux2_1 A B S VGND VNB VPB VPWR Y
BSOURCE source VGND V=V(VPWR,VGND)*(V(S,VGND)>V(VPWR,VGND)/2
+ ? (V(B,VGND)>V(VPWR,VGND)/2 ? (V(A,VGND)>V(VPWR,VGND)/2 ? 0.65 : 0.75) : (V(A,VGND)>V(VPWR,VGND)/2 ? 0.35 : 0.25))
+ : (V(B,VGND)>V(VPWR,VGND)/2 ? (V(A,VGND)>V(VPWR,VGND)/2 ? 0.85 : 0.15) : (V(A,VGND)>V(VPWR,VGND)/2 ? 0.95 : 0.05)))
RTOP source Y 10k
RBOTTOM Y VGND 30k
.ends
