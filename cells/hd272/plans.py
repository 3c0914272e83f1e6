"""Placement hints for the hd272 drawing script (draw.py).

A cell without an entry is placed by draw.py's own search (fixed seed).  Keys:
  order        device names giving the column order (a column is named by any of its devices)
  seed, restarts   search settings
  route_first  nets routed before the rest
"""
PLANS = {}
