# ----------------------------------------------------------------------------
# config.toml  configuration of the results table tests
# ----------------------------------------------------------------------------

include = "tests/cases/tables/limits.toml"

[library]
cells = ["unit_array", "unit_buffer"]

# drawn, so benches that hold it run its extraction
[[cell]]
name   = "unit_array"
layout = "build/unit_array.gds"

[[bench]]
name = "sweep"
deck = "tests/cases/tables/sweep.sp"

[[bench]]
name = "ref"
deck = "tests/cases/tables/ref.sp"

[[spec]]
name   = "swing"
figure = "sweep.peak"
min    = 0.2
unit   = "V"
