# ----------------------------------------------------------------------------
# config.toml  Small configuration for the datasheet cases
# ----------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27
params  = {vref = 1.8, vrowh = 3.6, vrowl = 1.0, vdet = 3.6}

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 3.0
temp    = 105
res     = "wcs"
cap     = "bcs"
params  = {vref = 1.8, vrowh = 3.6, vrowl = 1.0, vdet = 3.6}

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 3.0
temp    = -40
res     = "wcs"
cap     = "bcs"
params  = {vref = 1.8, vrowh = 3.6, vrowl = 1.0, vdet = 3.6}

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 3.6
temp    = -40
res     = "bcs"
cap     = "bcs"
params  = {vref = 1.8, vrowh = 3.6, vrowl = 1.0, vdet = 3.6}

[[cell]]
name   = "csa"
layout = "build/layout/csa.gds"

# ============================================================================
# Benches
# ============================================================================

[[bench]]
name = "transfer_hg"
deck = "tests/cases/datasheet/channel_deck.sp"

[[bench]]
name = "transfer_bin"
deck = "tests/cases/datasheet/channel_deck.sp"

[[bench]]
name = "transfer_mid"
deck = "tests/cases/datasheet/channel_deck.sp"

[[bench]]
name = "linearity_mid"
deck = "tests/cases/datasheet/channel_deck.sp"

[[bench]]
name = "linearity_hg"
deck = "tests/cases/datasheet/channel_deck.sp"

[[bench]]
name = "linearity_bin"
deck = "tests/cases/datasheet/channel_deck.sp"

[[bench]]
name = "loop"
deck = "tests/cases/datasheet/channel_deck.sp"

[[bench]]
name = "noise"
deck = "tests/cases/datasheet/channel_deck.sp"

[[bench]]
name = "supply_step"
deck = "tests/cases/datasheet/channel_deck.sp"

[[bench]]
name = "psrr"
deck = "tests/cases/datasheet/channel_deck.sp"

[[bench]]
name = "offset"
deck = "tests/cases/datasheet/channel_deck.sp"

[[bench]]
name = "power"
deck = "tests/cases/datasheet/channel_deck.sp"

[[bench]]
name = "channel"
deck = "tests/cases/datasheet/channel_deck.sp"

[[bench]]
name = "startup"
deck = "tests/cases/datasheet/channel_deck.sp"

[[bench]]
name = "hold"
deck = "tests/cases/datasheet/hold_deck.sp"

# ============================================================================
# Rows
# ============================================================================

[[spec]]
name   = "transfer_hg"
figure = "transfer_hg.ct_pct"
min    = 99.0
unit   = "%"
about  = "Charge transfer, high gain"

[[spec]]
name   = "transfer_bin"
figure = "transfer_bin.ct_pct"
min    = 99.0
unit   = "%"
about  = "Charge transfer, binning"

[[spec]]
name   = "settle_hg"
figure = "transfer_hg.t_settle_us"
max    = 2.0
unit   = "us"
about  = "Settling, high gain"

[[spec]]
name   = "inl_hg"
figure = "linearity_hg.inl_pct"
max    = 0.5
unit   = "% FS"
about  = "INL, high gain"

[[spec]]
name   = "inl_bin"
figure = "linearity_bin.inl_pct"
max    = 0.5
unit   = "% FS"
about  = "INL, binning"

[[spec]]
name   = "pm_hg"
figure = "loop.pm_hg_deg"
min    = 60
unit   = "deg"
about  = "Phase margin, high gain"

[[spec]]
name   = "pm_bin"
figure = "loop.pm_bin_deg"
min    = 60
unit   = "deg"
about  = "Phase margin, binning"

[[spec]]
name   = "noise_hg"
figure = "noise.qn_e"
max    = 1000
unit   = "e- rms"
about  = "Noise, high gain (estimate)"

[[spec]]
name      = "offset"
figure    = "offset.vos_mv"
max       = 2.0
samples   = 3
statistic = "sigma"
unit      = "mV"
about     = "Offset sigma"

[[spec]]
name    = "power"
figure  = "power.p_mw"
max     = 2.5
unit    = "mW"
corners = ["tt"]
reason  = "typical only"
about   = "Power"

[[spec]]
name   = "reset_pedestal"
figure = "channel.reset_pedestal_mv"
min    = -30
max    = 30
unit   = "mV"
about  = "Reset pedestal"

[[spec]]
name   = "hold_droop"
figure = "hold.droop_max_mv"
max    = 0.2
unit   = "mV"
about  = "Hold droop"

[[spec]]
name   = "model_gain"
figure = "model.gain_err_pct"
max    = 1.0
unit   = "%"
about  = "Model gain error"

[[spec]]
name    = "transfer_hg_stretch"
figure  = "transfer_hg.ct_pct"
min     = 99.5
unit    = "%"
stretch = true
about   = "Charge transfer, high gain (stretch)"

[[spec]]
name    = "transfer_bin_stretch"
figure  = "transfer_bin.ct_pct"
min     = 99.5
unit    = "%"
stretch = true
about   = "Charge transfer, binning (stretch)"

[[spec]]
name    = "dr_hg_stretch"
figure  = "model.dr_hg_db"
min     = 66
unit    = "dB"
stretch = true
about   = "Dynamic range, high gain (stretch)"

[[spec]]
name    = "area"
figure  = "csa.area_um2"
unit    = "um2"
stretch = true
about   = "Core area"

[[spec]]
name   = "transfer_mid"
figure = "transfer_mid.ct_pct"
min    = 99.0
unit   = "%"
about  = "Charge transfer, middle range"

[[spec]]
name   = "settle_mid"
figure = "transfer_mid.t_settle_us"
max    = 2.0
unit   = "us"
about  = "Settling, middle range"

[[spec]]
name   = "settle_bin"
figure = "transfer_bin.t_settle_us"
max    = 2.0
unit   = "us"
about  = "Settling, binning"

[[spec]]
name   = "inl_mid"
figure = "linearity_mid.inl_pct"
max    = 0.5
unit   = "% FS"
about  = "INL, middle range"

[[spec]]
name   = "pm_mid"
figure = "loop.pm_mid_deg"
min    = 60
unit   = "deg"
about  = "Phase margin, middle range"

[[spec]]
name    = "channel_mid_tt"
figure  = "channel.gain_ratio_mid"
min     = 0.90
max     = 1.05
corners = ["tt"]
reason  = "held at the typical corner as well"
about   = "Channel gain, middle range, typical"

[[spec]]
name   = "channel_mid"
figure = "channel.gain_ratio_mid"
min    = 0.80
max    = 1.15
about  = "Channel gain, middle range"

[[spec]]
name   = "range_ratio_mid"
figure = "model.range_ratio_mid"
min    = 1.96
max    = 2.04
about  = "Range ratio, high gain over middle range"

[[spec]]
name    = "transfer_mid_stretch"
figure  = "transfer_mid.ct_pct"
min     = 99.5
unit    = "%"
stretch = true
about   = "Charge transfer, middle range (stretch)"
