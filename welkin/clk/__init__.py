"""Clock generator (welkin_clkgen) and switch (welkin_tgate) characterisation.

post: pure post-processing of bench RESULT lines. run: runs the benches over corners and f_CLK.
report: writes docs/clk_switch_report.md (`python -m welkin.clk.report [--short]`).
"""
