# Benches of tests/tdc_line.test, on the project's cells and corners. The
# test writes the decks of the short line with and without its ends under
# build/test/tdc_line/.
include = "signoff/tundra.toml"

[[bench]]
name = "tdc_line_short"
deck = "build/test/tdc_line/short.sp"
cell = ["tdcdly_x1", "tdcsmp_x1"]

[[bench]]
name = "tdc_line_no_ends"
deck = "build/test/tdc_line/no_ends.sp"
cell = ["tdcdly_x1", "tdcsmp_x1"]
