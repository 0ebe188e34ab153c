include = "tests/cases/datasheet.limits.toml"

[[spec]]
name = "settling"
figure = "settle.time_us"
max = 3
unit = "us"
about = "time to settle within 1% after a code change"
