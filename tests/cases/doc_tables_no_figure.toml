# datasheet_tables, missing input: a row's log without the figure that the row names.
kind = "tables"
expect = "fail"
values = [["inl", "tt", 0.2]]
[[run]]
bench = "inl"
where = "tt"
figures = {dnl_max_lsb = 0.03}
