# Manifest of the study runner's tests: a deck file that does not exist

[[deck]]
name = "divider"
deck = "tests/cases/study/no_such_deck.spice"
question = 1
corners = ["tt_27"]
figures = ["out_v", "supply_ua"]
