* Known-level stand-in for mu_gdimux2_1 in the gdiswing deck, extremes visited first
* As known_levels_late.spice, with the shares in the other order: the share of each 0
* state falls, and of each 1 state rises, in the order of the walk's first visits:
*
*   A B S  Y   share   first visit
*   0 0 0  0   0.35    event 2
*   0 1 0  0   0.25    event 3
*   0 0 1  0   0.15    event 7
*   1 0 1  0   0.05    event 8
*   1 0 0  1   0.65    event 1
*   1 1 0  1   0.75    event 4
*   0 1 1  1   0.85    event 10
*   1 1 1  1   0.95    event 11
*
* At 1.6 V the deck must give vol_v = 0.420 V and voh_v = 0.780 V, as with the late order.
.subckt mu_gdimux2_1 A B S VGND VNB VPB VPWR Y
BSOURCE source VGND V=V(VPWR,VGND)*(V(S,VGND)>V(VPWR,VGND)/2
+ ? (V(B,VGND)>V(VPWR,VGND)/2 ? (V(A,VGND)>V(VPWR,VGND)/2 ? 0.95 : 0.85) : (V(A,VGND)>V(VPWR,VGND)/2 ? 0.05 : 0.15))
+ : (V(B,VGND)>V(VPWR,VGND)/2 ? (V(A,VGND)>V(VPWR,VGND)/2 ? 0.75 : 0.25) : (V(A,VGND)>V(VPWR,VGND)/2 ? 0.65 : 0.35)))
RTOP source Y 10k
RBOTTOM Y VGND 30k
.ends
