"""Placement hints for the hd272 drawing script (draw.py).

A cell without an entry is placed by draw.py's own search with seed 1.  Keys:
  order        device names giving the column order (a column is named by any of its devices)
  seed         seed of the order search and of the router's tie-breaking
  break        diffusion break width in 5 nm units (default 120, on the grid; 104 is the rule minimum)
"""
PLANS = {
    "lat_p_x1": {"seed": 5},
    "lat_p_x2": {"seed": 3},
    "lat_prn_x1": {"seed": 4},
    "clkgate_p_x2": {"seed": 2},
    "lat_n_x2": {"seed": 6},
    "clkgate_n_x1": {"seed": 2},
    # the search's 14-site order does not route; clkgate_pse_x1's order with the second output finger
    "clkgate_pse_x2": {"seed": 3, "order": ["PG2", "PG1", "PB", "PA", "P5", "P6", "P7", "P4", "PC", "P3", "P3S"]},
}
