# plots.py isavo_inl, garbled input: one line of the readings with three numbers.
kind = "plots_inl"
expect = "fail"
garble = true
