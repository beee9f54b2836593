# The same devices as budget_unequal.toml with the sections in the other order
[mirror]
w_um = 8.0
l_um = 1.0
id_ua = 20.0
vov_v = 0.4
avt_mv_um = 12.0
awl_pct_um = 2.0

[pair]
w_um = 2.0
l_um = 1.0
id_ua = 20.0
vov_v = 0.2
avt_mv_um = 3.0
awl_pct_um = 1.0
