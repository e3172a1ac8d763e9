# Layout

qvco_core.mag is written by qvco_core.tcl with the command on its second line, and doc/plots/qvco_core_layout.png is drawn from its GDS by scripts/plot_layout.py.
