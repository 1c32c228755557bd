# datasheet_tables, garbled input: the datasheet lacks the markers of one block (loop).
kind = "tables"
expect = "fail"
drop_markers = ["loop"]
values = [["inl", "tt", 0.2]]
[[run]]
bench = "inl"
where = "tt"
figures = {inl_mv = 0.2}
