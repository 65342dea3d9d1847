# The self-test's trip point as a return loss at tt, the chip bench's settings.
# Run by `make trip-point`, outside CI; the README records it.
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "the front end has no library cell; this bench finds a trip point"

[library]
cells = ["mixer_diodes", "bias", "bb_amp", "detector", "det_pair", "det_ref", "divider", "comparator", "pwr_ref"]
schematic = ["build/xschem/{cell}.spice"]

[[cell]]
name = "mixer_diodes"
layout = "build/layout/mixer_diodes.gds"
extracted = "build/layout/mixer_diodes.extracted.spice"

[[cell]]
name = "det_pair"
layout = "build/layout/det_pair.gds"
extracted = "build/layout/det_pair.extracted.spice"

[spice]
include = ["spice/inductor2.spice", "spice/cm_ref.spice", "spice/det_trap.spice"]

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[bench]]
name = "trip_point"
deck = "bench/trip_point.sp"
minutes = 40
