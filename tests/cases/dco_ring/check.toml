# Benches of tests/dco_ring.test, on the project's cells and corners. The
# test writes the decks under build/test/dco_ring/ from benches/dco_ring_x1.sp.
include = "signoff/tundra.toml"

[[bench]]
name = "dco_ring_x1_three_stages"
deck = "build/test/dco_ring/three_stages.sp"
cell = ["dcotrim_b3_x1"]

[[bench]]
name = "dco_ring_x1_second"
deck = "tests/cases/dco_ring/second.sp"
cell = ["dcotrim_b3_x1"]

[[bench]]
name = "dco_ring_x1_one_reader"
deck = "build/test/dco_ring/one_reader.sp"
cell = ["dcotrim_b3_x1"]

[[bench]]
name = "dco_ring_x1_short_window"
deck = "build/test/dco_ring/short_window.sp"
cell = ["dcotrim_b3_x1"]
