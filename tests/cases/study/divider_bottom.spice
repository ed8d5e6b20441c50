* Bottom resistor of the study runner's divider, included from the repository root
rbottom out 0 3k
