# ==============================================================================
# spec_cases.toml   edits to specs/uwb_rx.toml and what each must give
# ==============================================================================
# A case sets one key of the shipped spec (key and value), several (set), or
# removes one. The place is "kit", a table name, or "cell NAME". An empty error
# means the edited spec must load.

# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

[[case]]
place = "cell lna_m1"
key   = "fingrs"
value = 40
error = "unknown key 'fingrs'"

[[case]]
place = "offchip"
key   = "la_series"
value = "1"
error = "unknown key 'la_series'"

[[case]]
place = "cell lna_m1"
key   = "finger_width"
value = "5x"
error = "is not a number with a SPICE suffix"

[[case]]
place = "cell lna_m1"
key   = "finger_width"
value = "5um"
error = "is not a number with a SPICE suffix"

[[case]]
place = "offchip"
key   = "la"
value = "three"
error = "is not a number with a SPICE suffix"

[[case]]
place = "cell lna_m1"
key   = "fingers"
value = 0
error = "fingers = 0: must lie from 2 to 1000"

[[case]]
place = "cell lna_m1"
key   = "fingers"
value = -4
error = "fingers = -4: must lie from 2 to 1000"

[[case]]
place = "cell lna_m1"
key   = "fingers"
value = "40"
error = "must be a whole number"

[[case]]
place = "cell lna_cm"
key   = "rows"
value = 0
error = "rows = 0: must lie from 1 to 64"

[[case]]
place = "cell lna_rf"
key   = "segments"
value = 0
error = "segments = 0: must lie from 1 to 100"

[[case]]
place = "kit"
key   = "kit"
value = "nokit"
error = "kit 'nokit' is not one that COPSE draws for"

[[case]]
place = "cell lna_m1"
key   = "model"
value = "nokit_nmos"
error = "must be one of sg13_lv_nmos"

[[case]]
place = "cell lna_m1"
key   = "kind"
value = "pmos_array"
error = "kind 'pmos_array' is not one of"

# ------------------------------------------------------------------------------
# Limits, each with the case just past it and the case on it
# ------------------------------------------------------------------------------

[[case]]
place = "cell lna_m1"
key   = "fingers"
value = 2
error = ""

[[case]]
place = "cell lna_m1"
key   = "fingers"
value = 3
error = "must be even"

[[case]]
place = "cell lna_m1"
key   = "fingers"
value = 1000
error = ""

[[case]]
place = "cell lna_m1"
key   = "fingers"
value = 1002
error = "must lie from 2 to 1000"

[[case]]
place = "cell lna_m1"
key   = "finger_width"
value = "0.15u"
error = ""

[[case]]
place = "cell lna_m1"
key   = "finger_width"
value = "0.14u"
error = "must lie from 150n to 10u"

[[case]]
place = "cell lna_m1"
key   = "finger_width"
value = "0.29u"
error = ""

[[case]]
place = "cell lna_m1"
key   = "finger_width"
value = "0.295u"
error = "a finger under 0.3 um must be a multiple of 10 nm"

[[case]]
place = "cell lna_m1"
key   = "finger_width"
value = "0.305u"
error = ""

[[case]]
place = "cell lna_m1"
key   = "finger_width"
value = "5.002u"
error = "must lie on the 5 nm grid"

[[case]]
place = "cell lna_m1"
key   = "length"
value = "0.13u"
error = ""

[[case]]
place = "cell lna_m1"
key   = "length"
value = "0.125u"
error = "must lie from 130n to 10u"

[[case]]
place = "cell lna_cm"
key   = "unit_width"
value = "1.14u"
error = ""

[[case]]
place = "cell lna_cm"
key   = "unit_width"
value = "1.135u"
error = "must lie from 1.14u to 75u"

[[case]]
place = "cell lna_cm"
key   = "columns"
value = 65
error = "must lie from 1 to 64"

[[case]]
place = "cell lna_rf"
key   = "width"
value = "0.5u"
error = ""

[[case]]
place = "cell lna_rf"
key   = "width"
value = "0.495u"
error = "must lie from 500n to 100u"

[[case]]
place = "cell lna_rf"
key   = "segments"
value = 1
error = ""

[[case]]
place = "band"
key   = "start"
value = "2.8g"
error = "start must lie below stop"

# ------------------------------------------------------------------------------
# Missing input
# ------------------------------------------------------------------------------

[[case]]
place  = "cell lna_m1"
key    = "fingers"
remove = true
error  = "missing key 'fingers'"

[[case]]
place  = "offchip"
key    = "dc_block"
remove = true
error  = "missing key 'dc_block'"

[[case]]
place  = "kit"
key    = "kit"
remove = true
error  = "missing key 'kit'"

# ------------------------------------------------------------------------------
# Least MIM area, 1.3 um2, with two keys set at once
# ------------------------------------------------------------------------------

[[case]]
place = "cell lna_cm"
set   = {unit_width = "1.14u", unit_length = "1.14u"}
error = "a unit of 1.2996 um2 is under the least MIM area of 1.3 um2"

[[case]]
place = "cell lna_cm"
set   = {unit_width = "1.14u", unit_length = "1.145u"}
error = ""

# ------------------------------------------------------------------------------
# Block lna, one instance table replaced at a time
# ------------------------------------------------------------------------------

[[case]]
place  = "cell lna_ssf"
key    = "m3"
remove = true
error  = "cell lna_ssf: missing instance 'm3' (nmos)"

[[case]]
place = "cell lna_ssf"
key   = "m5"
value = { fingers = 25, finger_width = "5u", length = "0.3u" }
error = "cell lna_ssf: unknown instance 'm5'"

[[case]]
place = "cell lna_ssf"
key   = "m1"
value = 38
error = "cell lna_ssf.m1 = 38: must be a table of fingers, finger_width, length"

[[case]]
place = "cell lna_ssf"
key   = "m1"
value = { fingers = 38, finger_width = "5u", length = "0.165u", model = "sg13_lv_nmos" }
error = "cell lna_ssf.m1: unknown key 'model'"

[[case]]
place = "cell lna_ssf"
key   = "m1"
value = { fingers = 38, finger_width = "5u" }
error = "cell lna_ssf.m1: missing key 'length'"

[[case]]
place = "cell lna_ssf"
key   = "m1"
value = { fingers = 0, finger_width = "5u", length = "0.165u" }
error = "cell lna_ssf.m1.fingers = 0: must lie from 1 to 1000"

[[case]]
place = "cell lna_ssf"
key   = "m1"
value = { fingers = 1, finger_width = "5u", length = "0.165u" }
error = ""

[[case]]
place = "cell lna_ssf"
key   = "m1"
value = { fingers = 37, finger_width = "5u", length = "0.165u" }
error = ""

[[case]]
place = "cell lna_ssf"
key   = "mp"
value = { fingers = 1000, finger_width = "5u", length = "0.165u" }
error = ""

[[case]]
place = "cell lna_ssf"
key   = "mp"
value = { fingers = 1001, finger_width = "5u", length = "0.165u" }
error = "cell lna_ssf.mp.fingers = 1001: must lie from 1 to 1000"

[[case]]
place = "cell lna_ssf"
key   = "m1"
value = { fingers = 38, finger_width = "5u", length = "0.1625u" }
error = "cell lna_ssf.m1.length = '0.1625u': must lie on the 5 nm grid"

[[case]]
place = "cell lna_ssf"
key   = "mp0"
value = { fingers = 1, finger_width = "0.295u", length = "0.165u" }
error = "a finger under 0.3 um must be a multiple of 10 nm"

[[case]]
place = "cell lna_ssf"
key   = "m4"
value = { fingers = 25, finger_width = "5u", length = "0.125u" }
error = "cell lna_ssf.m4.length = '0.125u': must lie from 130n to 10u"

[[case]]
place = "cell lna_ssf"
key   = "rf"
value = { resistance = "0", width = "2u" }
error = "cell lna_ssf.rf.resistance = '0': must lie from 10 to 500k"

[[case]]
place = "cell lna_ssf"
key   = "rf"
value = { resistance = "721", width = "2.002u" }
error = "cell lna_ssf.rf.width = '2.002u': must lie on the 5 nm grid"

[[case]]
place = "cell lna_ssf"
key   = "rf"
value = { resistance = "721 ohm", width = "2u" }
error = "cell lna_ssf.rf.resistance: '721 ohm' is not a number with a SPICE suffix"

[[case]]
place = "cell lna_ssf"
key   = "cm"
value = { capacitance = "-121f" }
error = "cell lna_ssf.cm.capacitance = '-121f': must lie from 5f to 50p"

[[case]]
place = "cell lna_ssf"
key   = "cm"
value = { capacitance = "121" }
error = "cell lna_ssf.cm.capacitance = '121': must lie from 5f to 50p"

[[case]]
place = "cell lna_ssf"
key   = "kind"
value = "current_reuse"
error = "kind 'current_reuse' is not one of nmos_array, cmim_array, rppd_string, current_reuse_ssf"

# the chosen candidate
[[case]]
place = "block"
key   = "lna"
value = "lna_nokit"
error = "block.lna = 'lna_nokit': names no candidate"

[[case]]
place = "block"
key   = "lna"
value = "lna_m1"
error = "block.lna = 'lna_m1': names no candidate"

[[case]]
place = "block"
key   = "lna"
value = "Lna"
error = "must name a cell"

[[case]]
place  = "block"
key    = "lna"
remove = true
error  = "block: missing key 'lna'"

# the core of a candidate
[[case]]
place  = "cell lna_ssf"
key    = "core"
value  = "nokit"
error  = "cell lna_ssf: core 'nokit' is not one of first, tracking"

[[case]]
place  = "cell lna_ssf"
key    = "core"
remove = true
error  = "cell lna_ssf: core None is not one of first, tracking"

[[case]]
place  = "cell lna_classa"
key    = "core"
value  = "first"
error  = "cell lna_classa: missing instance 'mcd' (nmos)"

# ------------------------------------------------------------------------------
# A candidate's own series inductor
# ------------------------------------------------------------------------------

[[case]]
place = "cell lna_ssf_held"
key   = "la"
value = "2.6n"
error = ""

[[case]]
place = "cell lna_ssf_held"
key   = "la"
value = "101n"
error = "cell lna_ssf_held.la = '101n': must lie from 0 to 100n"

[[case]]
place = "cell lna_ssf_held"
key   = "la"
value = "2.6nH"
error = "is not a number with a SPICE suffix"

[[case]]
place = "cell lna_ssf_held"
key   = "iref"
value = "200u"
error = ""

[[case]]
place = "cell lna_ssf_held"
key   = "iref"
value = "20m"
error = "cell lna_ssf_held.iref = '20m': must lie from 100n to 10m"
