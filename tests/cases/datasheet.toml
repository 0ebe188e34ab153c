include = "tests/cases/datasheet.limits.toml"

[[spec]]
name = "tail_margin"
figure = "comparator_tail.tail_vsd_v"
min = 0.15
unit = "V"
about = "source-drain voltage of the comparator's tail at the trip (transistors)"
