# Crossed corners: each block's shortest bench where process, supply, temperature and the
# passives and HBTs pull apart, with the limits of the specification's rows on those
# figures. Run by `make crossings`, outside CI; its results are recorded in the README.
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "the front end has no library cell; these rows judge transistor benches"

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

[[corner]]
name = "ss_cold_high"
process = "ss"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.08
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ss_hot_low"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_mos_wcs"
process = "ff"
vdd = 1.2
temp = 27
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ss_mos_bcs"
process = "ss"
vdd = 1.2
temp = 27
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[bench]]
name = "mixer"
deck = "bench/mixer.sp"

[[bench]]
name = "amp"
deck = "bench/amp.sp"

[[bench]]
name = "detector"
deck = "bench/detector.sp"

[[bench]]
name = "comparator"
deck = "bench/comparator.sp"

[[spec]]
name = "lo_insertion_loss"
figure = "mixer.il_db"
max = 4
unit = "dB"

[[spec]]
name = "conversion_loss"
figure = "mixer.cl_db"
max = 15
unit = "dB"

[[spec]]
name = "bb_level_matched"
figure = "mixer.bb_dc"
min = 0.40
max = 0.90
unit = "V"

[[spec]]
name = "bb_level_code0"
figure = "mixer.bb_dc_code0"
min = 0.40
max = 0.90
unit = "V"

[[spec]]
name = "bb_level_code7"
figure = "mixer.bb_dc_code7"
min = 0.40
max = 0.90
unit = "V"

[[spec]]
name = "bb_level_rl5"
figure = "mixer.bb_dc_rl5"
min = 0.40
max = 0.90
unit = "V"

[[spec]]
name = "amp_gain"
figure = "amp.gain_db"
min = 28.5
max = 31.5
unit = "dB"

[[spec]]
name = "amp_bandwidth"
figure = "amp.bw_mhz"
min = 5
unit = "MHz"

[[spec]]
name = "amp_stability"
figure = "amp.pm_deg"
min = 55
unit = "deg"

[[spec]]
name = "det_ref_stability"
figure = "detector.det_ref_pm_deg"
min = 55
unit = "deg"

[[spec]]
name = "det_ref_return_stability"
figure = "detector.vret_pm_deg"
min = 55
unit = "deg"

[[spec]]
name = "follower_gain"
figure = "detector.follower_gain"
min = 0.85

[[spec]]
name = "comparator_trip"
figure = "comparator.trip_mv"
min = -0.5
max = 0.5
unit = "mV"

[[spec]]
name = "comparator_tau"
figure = "comparator.tau_ns"
max = 1.5
unit = "ns"

[[spec]]
name = "comparator_alternating"
figure = "comparator.alternating_errors"
max = 0
