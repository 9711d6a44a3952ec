# Mutrim cells that synthesis must never pick
#
# Include this file in an ORFS design's config.mk after the platform's own DONT_USE_CELLS.
# The C-elements and mu_cplat_1 hold state, and mu_gdimux2_1 has no restoring output and
# needs mu_gdibuf_1 or a kit receiver chosen for its swing. Place them by name.
export DONT_USE_CELLS += mu_c2_1 mu_c2b_1 mu_cplat_1 mu_gdimux2_1
