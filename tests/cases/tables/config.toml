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

# a command whose figures come from a fitted model, not from a deck
[[bench]]
name    = "model"
cell    = "unit_array"
command = "tclsh fit.tcl"

[[spec]]
name   = "swing"
figure = "sweep.peak"
min    = 0.2
unit   = "V"

[[spec]]
name    = "agreement"
figure  = "model.phase_error_deg"
max     = 2.0
unit    = "deg"
corners = ["typ"]

[[spec]]
name    = "loads"
figure  = "ref.loads"
min     = 1
max     = 1
corners = ["typ"]

# judged at slow with its temperature moved
[[spec]]
name    = "swing_hot"
figure  = "sweep.peak"
min     = 0.2
unit    = "V"
corners = ["slow"]
at      = {temp = 105}

# three frequencies at each corner, the worst in the middle one at slow
[[spec]]
name   = "quadrature"
figure = "ref.quad_error_deg"
max    = 1.0
unit   = "deg"
at     = {freq = ["4.5g", "5g", "5.5g"]}
