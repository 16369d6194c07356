sweep: the core with its array
.include core.spice
xdut in out core
.end
