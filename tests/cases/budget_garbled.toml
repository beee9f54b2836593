[pair]
w_um = 2.0
l_um = = 1
