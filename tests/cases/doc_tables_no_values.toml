# datasheet_tables, missing input: a run folder without its values file.
kind = "tables"
expect = "fail"
values_file = false
[[run]]
bench = "inl"
where = "tt"
figures = {inl_mv = 0.2}
