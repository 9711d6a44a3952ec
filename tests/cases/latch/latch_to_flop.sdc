# Latch into a flop: constraints

# Clock c every 10 ns, with d and p 1 ns after its rise and q 1 ns before it
create_clock -name c -period 10 [get_ports c]
set_input_delay 1 -clock c [get_ports {d p}]
set_output_delay 1 -clock c [get_ports q]
