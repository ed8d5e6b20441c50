# Manifest of the study runner's tests: a deck without its figures

[[deck]]
name = "divider"
deck = "tests/cases/study/divider.spice"
question = 1
corners = ["tt_27"]
cases = [{case = "quarter", rtop = 1000}]
