include = "tests/cases/crossings/limits_base.toml"

[[spec]]
name = "range_margin"
figure = "levels.margin_codes"
min = 2
