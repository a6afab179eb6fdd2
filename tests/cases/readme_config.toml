# Small configuration for the README writer's tests: two rows with descriptions, one without
include = "tests/cases/readme_limits.toml"

[[spec]]
name = "function"
figure = "column.failures"
max = 0
about = "Failing lines of the column bench"
