# datasheet_tables, garbled input: a values row that no configuration has.
kind = "tables"
expect = "fail"
values = [["nokit_row", "tt", 0.2]]
[[run]]
bench = "inl"
where = "tt"
figures = {inl_mv = 0.2}
