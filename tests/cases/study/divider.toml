# Manifest of the study runner's tests: the divider at one corner in two cases

[[deck]]
name = "divider"
deck = "tests/cases/study/divider.spice"
question = 1
corners = ["tt_27"]
cases = [{case = "even", rtop = 3000}, {case = "quarter", rtop = 1000}]
figures = ["out_v", "supply_ua"]
limits = {out_v = {min = 0.6, source = "budget"}, supply_ua = {max = 2.0, row = "quiescent_current"}}
