# plots.py isavo_inl, a failed run: no NAME.ok beside the run folders (signoff sim ended non-zero).
kind = "plots_inl"
expect = "fail"
no_ok = true
