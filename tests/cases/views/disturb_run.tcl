# Disturbance bench stand-in for the make lib test

# Report the stand-in
# make lib measures the held-input disturbance before it writes the views. The views
# stand-in replaces the datasheet writer, the only reader of those figures, so this
# stand-in takes the bench's place and only says so, to keep the test short.
puts "disturbance: stand-in of the make lib test, no runs"
