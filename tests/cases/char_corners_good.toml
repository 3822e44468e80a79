# Two corners, with a table between them that is not a corner
kind = "cells"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 25

[vars]
note = "x"

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.08   # slow supply
temp    = 25
