# Locked swing case: one figure only
#
# tt_025C_1v80 has a VOL row and no VOH row.

[[spec]]
name = "vol_tt"
figure = "gdiswing.vol_v"
max = 0.75
unit = "V"
corners = ["tt_025C_1v80"]
