# corners and rows of a small specification for the results table
include = "tests/cases/results/limits.toml"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "no corner bears on the logic"
about = "Failed checks of the self-checking logic bench"
