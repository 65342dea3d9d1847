# Integration error of each 61 GHz bench's settings against a fine reference at tt.
# Run by `make accuracy`, outside CI; the design notes record its figures.
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "the front end has no library cell; this bench compares integration settings"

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
name = "accuracy"
deck = "bench/accuracy.sp"
minutes = 30

[[spec]]
name = "chip_settings_reverse"
figure = "accuracy.chip_rev_error_pct"
min = -5
max = 5
unit = "%"
about = "Reverse reading, chip and power-check settings against the fine reference"

[[spec]]
name = "receive_settings_conversion"
figure = "accuracy.receive_if_error_db"
min = -0.2
max = 0.2
unit = "dB"
about = "Conversion to BB, receive settings against the fine reference"
