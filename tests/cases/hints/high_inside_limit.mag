magic
tech sky130A
magscale 1 2
timestamp 0
<< scpmos >>
rect 100 300 130 384
<< scpmoshvt >>
rect 201 300 231 384
<< properties >>
string MASKHINTS_HVTP 202 250 400 544 0 420 202 544
<< end >>
