# ------------------------------------------------------------------
# studies_source.toml  Op-amp configuration with varied bench keys
# ------------------------------------------------------------------
include = "signoff/opamp.limits.toml"

[library]
cells     = ["opamp"]
layout    = "build/gds/opamp.gds"
schematic = "apposedpairs/sizing/opamp.spice"

[spice]
options = "reltol=1e-4"
init    = ["set num_threads=1"]

[[bench]]
name = "dc"
deck = "benches/dc.sp"
post = "python3 -m apposedpairs.checks.ramps"

[[bench]]
name       = "tran"
deck       = "benches/tran.sp"
post       = "python3 -m apposedpairs.checks.step"
may_fail   = ["settle_rise_ns"]
minutes    = 5
as_printed = ["settle_ns"]

[[bench]]
name        = "noise"
command     = "python3 -m apposedpairs.checks.noise"
cell        = "opamp"
no_corners  = "one typical run"

[[fault]]
name  = "cc_quarter"
patch = "tests/faults/cc_quarter.patch"
fails = "spec:pm"
