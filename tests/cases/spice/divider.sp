* Test case: a resistor divider for the ngspice job runner
* Needs no kit models. It prints the divider's output as the figure half_v = 0.5.
V1 top 0 1
R1 top mid 1k
R2 mid 0 1k
.control
op
let half_v = v(mid)
print half_v
quit
.endc
.end
