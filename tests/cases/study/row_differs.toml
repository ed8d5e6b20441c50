# Manifest of the study runner's tests: a row limit of 2.5 uA where the row quiescent_current says 2 uA

[[deck]]
name = "divider"
deck = "tests/cases/study/divider.spice"
question = 1
corners = ["tt_27"]
cases = [{case = "quarter", rtop = 1000}]
figures = ["out_v", "supply_ua"]
limits = {supply_ua = {max = 2.5, row = "quiescent_current"}}
