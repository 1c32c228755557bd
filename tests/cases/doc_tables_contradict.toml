# datasheet_tables, garbled input: the values file says 0.2 mV where the run's log printed 0.4 mV.
kind = "tables"
expect = "fail"
values = [["inl", "tt", 0.2]]
[[run]]
bench = "inl"
where = "tt"
figures = {inl_mv = 0.4}
