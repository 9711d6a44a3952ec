magic
tech sky130A
magscale 1 2
timestamp 1797828832
<< locali >>
rect 0 0 100 100
<< viali >>
rect 29 -17 63 17
rect 100 200 134 234
<< metal1 >>
rect 0 -48 300 48
<< via1 >>
rect 726 251 778 303
<< metal2 >>
rect 720 251 790 303
<< end >>
