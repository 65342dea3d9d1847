# The tester's corrected reading over 30 mismatch samples at the corner and temperature where
# its nominal error is lowest. Run by `make reading-mismatch`, outside CI; the README records it.
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "the front end has no library cell; this row judges a transistor bench"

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
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[bench]]
name = "reading"
deck = "bench/reading.sp"

[[spec]]
name = "rl_reading_corrected_production"
figure = "reading.rl_corrected_error_db"
min = -2
max = 2
unit = "dB"
samples = 30
statistic = "3sigma"
about = "Return-loss reading error for a 10 dB load, LO-off readings subtracted, mean and 3 sigma of 30 samples"
