# Etlay test block

export DESIGN_NAME = etlay_block
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/etlay_block.v
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# Etlay views
# The block target of the project's Makefile passes the committed LEF (ADDITIONAL_LEFS), the committed
# Liberty (ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS) and the built GDS (ADDITIONAL_GDS) of every drawn
# cell. The platform ignores ADDITIONAL_LIBS. Etlay has no fast Liberty, and none is needed because the
# flow times the typical corner alone.

# floorplan
# Both coordinates of the core origin (20.16, 30.24) are multiples of 3.36 um, the least common multiple
# of the 0.48 um site and the 0.42 um Metal2 pitch, so the rows start on a Metal2 track. The y coordinate
# is also a multiple of the 3.78 um row height, which the floorplan would otherwise snap it up to. The
# margin of at least 20 um holds the power ring, and the 100.8 um by 27-row core leaves room for a lane of
# each central cell not drawn yet.
export DIE_AREA  = 0 0 141.12 152.46
export CORE_AREA = 20.16 30.24 120.96 132.30

# keep the Etlay pads
# Every Etlay cell is a buffer (X = A), and buffer removal deletes them. Timing-driven global placement
# removes buffers and timing repair unbuffers, so both are turned off here. dont_touch is not used
# because it leaves the cells' VDD and VSS unconnected and makes hold repair abort.
export GPL_TIMING_DRIVEN   = 0
export SKIP_BUFFER_REMOVAL = 1

# Keep synthesis, resizing and hold repair from choosing an Etlay cell, so the block holds exactly the
# instances of its Verilog. Hold repair takes any cell whose footprint contains DLY, etl_dly2_1 too.
export DONT_USE_CELLS += etl_*

# metal density and fill
# Decap cells are left out of the fill because they have broken rule M1.b of the kit DRC.
export USE_FILL   = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# run
export OR_SEED   = 1
export NUM_CORES = 2
