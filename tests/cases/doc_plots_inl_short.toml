# plots.py isavo_inl, missing input: 1000 readings, not 1024.
kind = "plots_inl"
expect = "fail"
readings = 1000
