# Locked swing case: a garbled bound
#
# The VOL bound at tt_025C_1v80 reads 0.7O, with the letter O for a zero.

[[spec]]
name = "vol_tt"
figure = "gdiswing.vol_v"
max = 0.7O
unit = "V"
corners = ["tt_025C_1v80"]

[[spec]]
name = "voh_tt"
figure = "gdiswing.voh_v"
min = 1.07
unit = "V"
corners = ["tt_025C_1v80"]
