# datasheet_tables: a max row over its limit at one corner and a min row under its limit (a
# swapped bound reads both as met); rows judged at one corner only ignore the others.
kind = "tables"
expect = "pass"
values = [
  ["inl", "tt", 0.2], ["inl", "ss_cold", 1.6],
  ["phase_margin", "tt cload=20p", 50.0],
  ["i_active", "tt", 200.0],
  ["i_active_corners", "tt", 200.0], ["i_active_corners", "ff_hot", 380.0],
]
contains = [
  "| <= 1.5 mV | inl: missed at ss_cold |",
  "| phase margin, 20 pF | deg | 50 |",
  "phase_margin: missed at tt |",
  "i_active: met; i_active_corners: missed at ff_hot (goal, printed only) |",
]
[[run]]
bench = "inl"
where = "tt"
figures = {inl_mv = 0.2, inl_code = 1.0, dnl_max_lsb = 0.03, dnl_min_lsb = -0.04, lsb_mv = 1.367}
[[run]]
bench = "inl"
where = "ss_cold"
figures = {inl_mv = 1.6, inl_code = 2.0, dnl_max_lsb = 0.03, dnl_min_lsb = -0.04, lsb_mv = 1.367}
[[run]]
bench = "stability"
where = "tt cload=20p"
figures = {pm_deg = 50.0, t0_db_c0 = 90.0, t0_db_c512 = 100.0, t0_db_c1023 = 95.0, ugf_mhz = 2.0, gm_db = 20.0}
[[run]]
bench = "supply"
where = "tt"
figures = {iactive_ua = 200.0, ipd_ua = 0.001, vout_pd_mv = 1e-5, midscale_shift_mv = -0.05}
[[run]]
bench = "supply"
where = "ff_hot"
figures = {iactive_ua = 380.0, ipd_ua = 0.06, vout_pd_mv = 3e-5, midscale_shift_mv = -0.12}
