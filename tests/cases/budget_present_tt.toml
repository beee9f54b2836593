# Sense amplifier at tt. Operating point from run off_saop_tt, matched-pair sigmas and the correlation
# of each device's two terms from run off_pairs_tt (320 pairs at that operating point).
[pair]
w_um = 10.0
l_um = 0.5
id_ua = 17.60
gm_ua_per_v = 313.66
dvt_mv = 2.416
dwl_pct = 0.0298
rho = 0.9995

[mirror]
w_um = 10.0
l_um = 0.5
id_ua = 17.60
gm_ua_per_v = 170.40
dvt_mv = 7.035
dwl_pct = 0.9075
rho = -1.0

# Trip-point shift in the offset bench per volt of a deterministic shift at each point (runs
# off_referral_*), and the latch's trip sigma at its own inputs (run off_offset_tt)
[referral]
pair = 1.370
mirror = 0.234
latch = 0.535
latch_sigma_mv = 8.24
