# A row without its figure
[[spec]]
name = "alpha"
min = 0
about = "Alpha margin"
