"""Row template."""

# row and site, in um from the lower left of prBoundary
SITE = "CoreSite"
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78

# Metal1 rails, full width
VSS_RAIL = (-0.22, 0.22)
VDD_RAIL = (3.56, 4.00)

# taps along the full width
SUBSTRATE_TAP = (-0.15, 0.15)
SUBSTRATE_TAP_PSD = (-0.18, 0.18)
WELL_TAP = (3.63, 3.93)

# implant and well, with their overhang past the cell sides
PMOS_PSD = (1.76, 3.60)
PSD_OVERHANG = 0.07
NWELL = (1.75, 4.17)
NWELL_OVERHANG = 0.24

# pitch of the vertical Metal2 routing tracks
METAL2_PITCH = 0.42

# a signal pin holds a Metal1 bar on which a Via1 of either orientation lands under a Metal2 track
# at every placement, whatever the bar's offset on the grid
PIN_BAR_HEIGHT = 0.29
PIN_BAR_WIDTH = 0.705
