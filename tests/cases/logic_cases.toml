# Cases of the logic bench (benches/logic.py). Offsets are the path's trip point minus the far hold
# level at the reference codes (coarse 4, fine 16), in mV at the pad; a positive offset needs a
# higher code. Channel fields left out take the values of [defaults].

[defaults]
hold_mv = 87.6
offset_mv = 0.0
lsb_mv = 0.4
coarse_step_lsb = 30.0
path_gain = 100.0
path_swing_mv = 600.0
hysteresis_mv = 0.0
filter_tau_ns = 7.96
comparator_offset_mv = 0.0
comparator_noise_mv = 1.0
expect = "trim"

[[case]]
name = "normal_calibration"
kind = "calibration"
about = "17 channels with offsets, DAC steps, comparator offsets and path gains drawn from the named seeds"
channels = [
  { name = "amber", offset_mv = -0.39, lsb_mv = 0.391, coarse_step_lsb = 29.4, comparator_offset_mv = -0.83, path_gain = 79 },
  { name = "basalt", offset_mv = -5.26, lsb_mv = 0.426, coarse_step_lsb = 28.2, comparator_offset_mv = 0.52, path_gain = 118 },
  { name = "cedar", offset_mv = 2.94, lsb_mv = 0.425, coarse_step_lsb = 28.2, comparator_offset_mv = 0.18, path_gain = 51 },
  { name = "delta", offset_mv = 4.19, lsb_mv = 0.431, coarse_step_lsb = 28.9, comparator_offset_mv = 0.83, path_gain = 58 },
  { name = "ember", offset_mv = -2.68, lsb_mv = 0.429, coarse_step_lsb = 30.6, comparator_offset_mv = -2.29, path_gain = 108 },
  { name = "fjord", offset_mv = 6.29, lsb_mv = 0.428, coarse_step_lsb = 30.5, comparator_offset_mv = 3.36, path_gain = 89 },
  { name = "granite", offset_mv = -1.92, lsb_mv = 0.400, coarse_step_lsb = 32.0, comparator_offset_mv = -0.52, path_gain = 214 },
  { name = "harbor", offset_mv = -7.76, lsb_mv = 0.405, coarse_step_lsb = 30.6, comparator_offset_mv = -0.73, path_gain = 54 },
  { name = "indigo", offset_mv = 3.02, lsb_mv = 0.388, coarse_step_lsb = 31.8, comparator_offset_mv = 2.12, path_gain = 143 },
  { name = "juniper", offset_mv = -1.62, lsb_mv = 0.372, coarse_step_lsb = 31.3, comparator_offset_mv = 0.43, path_gain = 225 },
  { name = "kestrel", offset_mv = 25.95, lsb_mv = 0.393, coarse_step_lsb = 28.5, comparator_offset_mv = -3.94, path_gain = 106 },
  { name = "lumen", offset_mv = -10.39, lsb_mv = 0.382, coarse_step_lsb = 30.9, comparator_offset_mv = -3.32, path_gain = 167 },
  { name = "meadow", offset_mv = 2.06, lsb_mv = 0.401, coarse_step_lsb = 28.5, comparator_offset_mv = 0.12, path_gain = 144 },
  { name = "nickel", offset_mv = 1.21, lsb_mv = 0.391, coarse_step_lsb = 29.6, comparator_offset_mv = -1.36, path_gain = 182 },
  { name = "orchid", offset_mv = -8.58, lsb_mv = 0.431, coarse_step_lsb = 29.4, comparator_offset_mv = 0.70, path_gain = 214 },
  { name = "pebble", offset_mv = -3.90, lsb_mv = 0.429, coarse_step_lsb = 31.4, comparator_offset_mv = -0.51, path_gain = 214 },
  { name = "quartz", offset_mv = -5.44, lsb_mv = 0.383, coarse_step_lsb = 31.5, comparator_offset_mv = -0.80, path_gain = 204 },
]

[[case]]
name = "no_convergence_flag"
kind = "calibration"
about = "offsets past the trim range on either side must end with the channel's flag raised"
channels = [
  { name = "past_high", offset_mv = 75.0, expect = "flag" },
  { name = "past_low", offset_mv = -75.0, expect = "flag" },
]

[[case]]
name = "calibration_timeout"
kind = "timeout"
about = "a calibration time-out shorter than the search parks the receiver in its fault state with the time-out flagged"
registers = { 0x034 = 8000 }
event_bit = 1

[[case]]
name = "chopped_comparator_offset"
kind = "calibration"
about = "noise-free comparator offset of 9 mV at its input either way with 5 mV of path offset either way, at a path gain of 1.5, ends within 1 LSB"
channels = [
  { name = "plus_plus", offset_mv = 5.0, comparator_offset_mv = 9.0, comparator_noise_mv = 0.0, path_gain = 1.5 },
  { name = "plus_minus", offset_mv = 5.0, comparator_offset_mv = -9.0, comparator_noise_mv = 0.0, path_gain = 1.5 },
  { name = "minus_plus", offset_mv = -5.0, comparator_offset_mv = 9.0, comparator_noise_mv = 0.0, path_gain = 1.5 },
  { name = "minus_minus", offset_mv = -5.0, comparator_offset_mv = -9.0, comparator_noise_mv = 0.0, path_gain = 1.5 },
]

[[case]]
name = "coarse_residual_sweep"
kind = "calibration"
about = "residual swept over two coarse steps with the coarse step at 27 and 33 LSB and the LSB 10% low and high"
sweep = { coarse_step_lsb = [27.0, 33.0], lsb_mv = [0.36, 0.44], points = 9, span_steps = 2.0 }

[[case]]
name = "trim_range_edges"
kind = "calibration"
about = "offsets of 45 and 41.9 mV either way trim without a flag, 60 mV either way raises it"
channels = [
  { name = "plus_45", offset_mv = 45.0 },
  { name = "minus_45", offset_mv = -45.0 },
  { name = "plus_41_9", offset_mv = 41.9 },
  { name = "minus_41_9", offset_mv = -41.9 },
  { name = "plus_60", offset_mv = 60.0, expect = "flag" },
  { name = "minus_60", offset_mv = -60.0, expect = "flag" },
]

[[case]]
name = "coarse_decision_offset"
kind = "calibration"
about = "a comparator offset of 20 mV at a path gain of 1.5 (13 mV at the pad, past one coarse step) moves the coarse decision of each chopper phase, and the trim still ends within 1 LSB"
channels = [
  { name = "plus_low", offset_mv = 3.0, comparator_offset_mv = 20.0, path_gain = 1.5 },
  { name = "plus_high", offset_mv = 9.5, comparator_offset_mv = 20.0, path_gain = 1.5 },
  { name = "minus_low", offset_mv = -3.0, comparator_offset_mv = -20.0, path_gain = 1.5 },
  { name = "minus_high", offset_mv = -9.5, comparator_offset_mv = -20.0, path_gain = 1.5 },
]

# K per window pair on white noise: each window votes with the residual with chance p and against
# it with chance q (binomial over 1024 samples at a share of Phi(0.3 / 5)), so a pair moves the code
# by p^2 - q^2 = 0.8676 on average, which the erf fit of gain_from_moves reads as 4.002 per mV. A
# single window would give p - q = 0.8744 and 4.073 per mV.
[[case]]
name = "white_noise_gain"
kind = "noise_gain"
about = "K of the tracking steps on white noise of 5 mV rms over 1024 independent samples a window, p^2 - q^2 a window pair = 4.00 per mV within 5%"
channels = 48
windows = 60
step_uv = 300
noise_uv = 5000
seed = "cedar"
expected_per_mv = 4.002
tolerance = 0.05

[[case]]
name = "tracking_corner"
kind = "tracking_corner"
about = "K per window pair on the model's PRBS line through the tracking steps, and the sampled-loop corner at both ends of the LSB tolerance with a step every two windows, 55 kHz or less"
seed = "delta"
windows = 48
lsb_corners_mv = [0.36, 0.44]
corner_limit_khz = 55.0
tracking = { lsb_mv = 1.5, data_gain = 0.4, data_ripple_mv = 5.0 }

# Votes are u (up), d (down), t (a tie) and x (a window thrown away by a low track_valid, driven to
# vote up), one string a burst. move and steps are the fine code's net move and number of moves.
[[case]]
name = "tracking_pairs"
kind = "tracking_votes"
about = "window votes driven through the comparator in one burst step only on agreeing non-overlapping pairs; single votes would give +3 in 5 steps, -3 in 5 and +3 in 3, sliding pairs +2 in 2, -2 in 2 and +1 in 1"
tail_cycles = 600
gap_cycles = 200
channels = [
  { name = "up_pair", votes = ["uuduu"], move = 1, steps = 1 },
  { name = "down_pair", votes = ["ddudd"], move = -1, steps = 1 },
  { name = "tie_holds", votes = ["tuutu"], move = 0, steps = 0 },
]

[[case]]
name = "tracking_pair_restart"
kind = "tracking_votes"
about = "pairing starts afresh in each burst and after a thrown window; pairs carried over would give +3, -3, +2 and +1 in as many steps, single votes +6, -6, +5 and +1 in 6, 6, 5 and 5 steps"
tail_cycles = 600
gap_cycles = 200
channels = [
  { name = "burst_up", votes = ["uuu", "uuu"], move = 2, steps = 2 },
  { name = "burst_down", votes = ["ddd", "ddd"], move = -2, steps = 2 },
  { name = "thrown_up", votes = ["uuu", "uxu"], move = 1, steps = 1 },
  { name = "thrown_mixed", votes = ["uxu", "udd"], move = 0, steps = 0 },
]

[[case]]
name = "divider_phase_latency"
kind = "mission_words"
about = "receive divider in each of its 4 phases and lane latencies of 0 to 31 bits, mission words as sent"
divider_phases = [0, 1, 2, 3]
latencies = { first = 0, last = 31 }
rx_phases_ps = { first = 300, last = 300, step = 100 }
# Icarus takes about a quarter less CPU time a die with 8 dies a simulation than with 32
dies_per_run = 8
# keep_codes skips the search, so the hold only has to cover the 1 us quiet wait
registers = { 0x000 = 0x500, 0x010 = 1000, 0x014 = 400, 0x018 = 512 }

[[case]]
name = "word_clock_phase"
kind = "mission_words"
about = "receive word clock swept over a whole core period in steps of 100 ps, no word lost or repeated through the FIFO"
divider_phases = [1]
latencies = { first = 13, last = 13 }
rx_phases_ps = { first = 0, last = 1900, step = 100 }
dies_per_run = 10
registers = { 0x000 = 0x500, 0x010 = 1000, 0x014 = 400, 0x018 = 512 }

[[case]]
name = "staggered_resets"
kind = "two_dies"
about = "two dies reset 8.2 us apart, and one die reset at sample 700 of a search window, reach mission with codes within 1 LSB of a simultaneous reset, or flag"
reset_apart_us = 8.2
window_sample = 700
window_index = 4
seed = "ember"
# lane and clock channel of the first die of each pair, then of the second
channels = [
  { name = "first_lane", offset_mv = -5.26, lsb_mv = 0.426, coarse_step_lsb = 28.2, comparator_offset_mv = 0.52, path_gain = 118 },
  { name = "first_clock", offset_mv = 2.94, lsb_mv = 0.425, coarse_step_lsb = 28.2, comparator_offset_mv = 0.18, path_gain = 51 },
  { name = "second_lane", offset_mv = 6.29, lsb_mv = 0.428, coarse_step_lsb = 30.5, comparator_offset_mv = 3.36, path_gain = 89 },
  { name = "second_clock", offset_mv = -7.76, lsb_mv = 0.405, coarse_step_lsb = 30.6, comparator_offset_mv = -0.73, path_gain = 54 },
]

[[case]]
name = "clock_never_quiet"
kind = "never_quiet"
about = "a forwarded clock that never goes quiet ends in the quiet time-out with the fault raised and no search started"
registers = { 0x030 = 4000 }
event_bit = 0

# A burst of 3600 words holds two whole windows after the checkers lock, the least that can take a
# tracking step. 2400 words held one, so that burst could never move a code.
[[case]]
name = "codes_outside_bursts"
kind = "quiet_codes"
about = "idle zero payload and payload outside the burst markers never move a code, while tracking inside bursts still does"
seed = "fjord"
mission_offset_mv = 3.0
bursts = 3
registers = { 0x010 = 16000, 0x014 = 400, 0x018 = 2400, 0x01C = 3600, 0x020 = 5000 }
channels = [
  { name = "quiet_lane", offset_mv = 3.02, data_gain = 0.4, data_ripple_mv = 5.0 },
  { name = "quiet_clock", offset_mv = -1.62, data_gain = 0.4, data_ripple_mv = 5.0 },
]

[[case]]
name = "kept_codes"
kind = "kept_codes"
about = "a restart with CONTROL.keep_codes and a hold too short for a search comes up on the codes of the first search, with no second search"
model_target = 100
registers = { 0x010 = 16000, 0x014 = 400, 0x018 = 512 }
restart_registers = { 0x010 = 1000 }

# The kick is chop_kick_uv of the calibration path bench at ff_cold, 1544.8 uV. Its time constant
# comes from the same run's filter level at the first and eighth decisions after the toggle, each
# taken against the level at the 32nd: 14 ns / ln(1558.5 / 133.2) = 5.7 ns. The path gain of 1.5 is
# the amplifier's alone. Behind the data delay the hold sees a gain of about 17,000 at ff_cold, which
# puts the kick under 0.1 uV at the pad, so the low gain is the hard case.
[[case]]
name = "chop_kick_measured"
kind = "chop_kick"
about = "the chop kick measured at ff_cold on every channel, search and tracking end as without it, within 1 LSB"
seed = "granite"
tracking_windows = 16
unblanked_changes = 0
kick = { chop_kick_mv = 1.545, chop_kick_tau_ns = 5.7, path_gain = 1.5 }
tracking = { data_gain = 0.4, data_ripple_mv = 5.0 }
channels = [
  { name = "kick_0", offset_mv = -8.13 }, { name = "kick_1", offset_mv = -7.06 }, { name = "kick_2", offset_mv = -6.02 },
  { name = "kick_3", offset_mv = -4.91 }, { name = "kick_4", offset_mv = -3.95 }, { name = "kick_5", offset_mv = -2.88 },
  { name = "kick_6", offset_mv = -1.97 }, { name = "kick_7", offset_mv = -0.86 }, { name = "kick_8", offset_mv = 0.07 },
  { name = "kick_9", offset_mv = 1.12 }, { name = "kick_10", offset_mv = 2.05 }, { name = "kick_11", offset_mv = 2.96 },
  { name = "kick_12", offset_mv = 4.04 }, { name = "kick_13", offset_mv = 5.11 }, { name = "kick_14", offset_mv = 6.03 },
  { name = "kick_15", offset_mv = 6.94 }, { name = "kick_16", offset_mv = 8.08 },
]

[[case]]
name = "chop_kick_large"
kind = "chop_kick"
about = "a chop kick 30 times the one measured at ff_cold changes votes if the blanked cycles are counted, and none as the logic counts"
seed = "granite"
tracking_windows = 16
unblanked_changes = 1
kick = { chop_kick_mv = 46.35, chop_kick_tau_ns = 5.7, path_gain = 1.5 }
tracking = { data_gain = 0.4, data_ripple_mv = 5.0 }
channels = [
  { name = "kick_0", offset_mv = -8.13 }, { name = "kick_1", offset_mv = -7.06 }, { name = "kick_2", offset_mv = -6.02 },
  { name = "kick_3", offset_mv = -4.91 }, { name = "kick_4", offset_mv = -3.95 }, { name = "kick_5", offset_mv = -2.88 },
  { name = "kick_6", offset_mv = -1.97 }, { name = "kick_7", offset_mv = -0.86 }, { name = "kick_8", offset_mv = 0.07 },
  { name = "kick_9", offset_mv = 1.12 }, { name = "kick_10", offset_mv = 2.05 }, { name = "kick_11", offset_mv = 2.96 },
  { name = "kick_12", offset_mv = 4.04 }, { name = "kick_13", offset_mv = 5.11 }, { name = "kick_14", offset_mv = 6.03 },
  { name = "kick_15", offset_mv = 6.94 }, { name = "kick_16", offset_mv = 8.08 },
]
