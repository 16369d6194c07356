# ----------------------------------------------------------------------------
# limits.toml  limits of the results table tests
# ----------------------------------------------------------------------------

kind = "models"

[[spec]]
name   = "dnl"
figure = "sweep.dnl_lsb"
max    = 0.5
unit   = "LSB"

[[spec]]
name    = "dnl_mismatch"
figure  = "sweep.dnl_lsb"
max     = 0.5
unit    = "LSB"
samples = 2
corners = ["slow"]

[[spec]]
name   = "startup"
figure = "ref.startup_ns"
max    = 20.0
unit   = "ns"
