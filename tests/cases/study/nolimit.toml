kind = "cells"

[[spec]]
name   = "scc1_out_high"
figure = "scc1.out_high_v"
min    = 1.62
