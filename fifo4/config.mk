# fifo4 ORFS configuration

export DESIGN_NAME = fifo4
export PLATFORM    = sky130hd

# Read the netlist from the project
# make fifo4 passes MUTRIM_ROOT, the project's root, and WORK_HOME, build/fifo4/flow.
export VERILOG_FILES = $(MUTRIM_ROOT)/fifo4/fifo4.v

# Take the netlist as it stands, without synthesis
# It is already a netlist of library cells, each Mutrim cell placed by name, so
# synthesis has nothing to map.
export SYNTH_NETLIST_FILES = $(MUTRIM_ROOT)/fifo4/fifo4.v
export SDC_FILE      = $(MUTRIM_ROOT)/fifo4/fifo4.sdc

# Add the Mutrim cells that the netlist uses, as built and characterised at tt
MUTRIM_CELLS = $(sort $(shell grep -o '^ *mu_[a-z0-9_]*' $(MUTRIM_ROOT)/fifo4/fifo4.v))
export ADDITIONAL_LEFS = $(foreach cell,$(MUTRIM_CELLS),$(MUTRIM_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_GDS  = $(foreach cell,$(MUTRIM_CELLS),$(MUTRIM_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(MUTRIM_ROOT)/build/lib/mutrim__tt_025C_1v80.lib \
                         $(MUTRIM_ROOT)/build/lib/mutrim_gdi__tt_025C_1v80.lib

# Place mu_cplat_1 on the kit's double-height site
export ADDITIONAL_SITES = unithddbl

# Size the floorplan for about 45 % utilisation
# The core is 106 sites by 18 rows, an even count so that every double-height cell finds
# a pair of rows. The power grid's met4 and met5 straps are 27 um apart, so it still
# spans two of each.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.6

# Keep every instance as written
# The netlist is the design: no port buffers, no resizing, no buffer removal.
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_GATE_CLONING = 1
export SKIP_PIN_SWAP = 1
export SKIP_VT_SWAP = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_LAST_GASP = 1
export GPL_TIMING_DRIVEN = 0
export POST_PDN_TCL = $(MUTRIM_ROOT)/fifo4/keep.tcl
