# datasheet_tables: the same picks in the other orders. The largest mismatch sample is the last
# (0.4 at tt sample 4), the least loop gain the first code's (90 dB); schematics alone.
kind = "tables"
expect = "pass"
values = [
  ["inl_mismatch", "tt sample 1", 0.1], ["inl_mismatch", "tt sample 2", 0.2],
  ["inl_mismatch", "tt sample 3", 0.3], ["inl_mismatch", "tt sample 4", 0.4],
]
contains = [
  "| inl_mismatch | inl.inl_mv | 4 | 0.25 | 0.129 | 0.1 | 0.4 (tt sample 4) |",
  "| loop gain at 0.1 Hz, 20 pF (least of the three codes) | dB | 90 | not run |",
  "| schematics |",
]
[[run]]
bench = "inl"
where = "tt sample 1"
figures = {inl_mv = 0.1}
extracted = false
[[run]]
bench = "inl"
where = "tt sample 2"
figures = {inl_mv = 0.2}
extracted = false
[[run]]
bench = "inl"
where = "tt sample 3"
figures = {inl_mv = 0.3}
extracted = false
[[run]]
bench = "inl"
where = "tt sample 4"
figures = {inl_mv = 0.4}
extracted = false
[[run]]
bench = "stability"
where = "tt cload=20p"
figures = {pm_deg = 77.0, t0_db_c0 = 90.0, t0_db_c512 = 100.0, t0_db_c1023 = 95.0, ugf_mhz = 2.0, gm_db = 20.0}
extracted = false
