# Well taps of the hs333 row: fira_hs333__tap_1 every 14 um in every row (LU.2/LU.3 want each diffusion
# within 15 um of a tap; cells/hs333/rowcells.py draws the tap)
tapcell -distance 14 -tapcell_master "$::env(TAP_CELL_NAME)"
