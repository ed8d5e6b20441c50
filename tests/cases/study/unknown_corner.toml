# Manifest of the study runner's tests: a corner that signoff/ccii.limits.toml does not hold

[[deck]]
name = "divider"
deck = "tests/cases/study/divider.spice"
question = 1
corners = ["tt_27", "tt_99"]
cases = [{case = "quarter", rtop = 1000}]
figures = ["out_v", "supply_ua"]
