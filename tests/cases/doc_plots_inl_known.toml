# plots.py isavo_inl: a bow of 0.3 mV over the endpoint line, printed as 0.3 mV: drawn.
kind = "plots_inl"
expect = "pass"
bow_mv = 0.3
