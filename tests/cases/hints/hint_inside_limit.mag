magic
tech sky130A
magscale 1 2
timestamp 0
<< scpmos >>
rect 100 300 130 384
<< scpmoshvt >>
rect 300 413 330 497
<< properties >>
string MASKHINTS_HVTP 165 250 400 544 0 420 165 544
<< end >>
