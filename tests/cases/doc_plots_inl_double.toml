# plots.py isavo_inl: the run printed twice the INL of its readings: not drawn.
kind = "plots_inl"
expect = "fail"
bow_mv = 0.3
printed_inl_mv = 0.6
