range_margin_mv = 20        # flag expected only this far outside or inside the reachable range
trial_margin_uv = 10        # least distance from a target to the output of any trial

# Clock edges after the reset release, as the search logic's state table gives them
[schedule]
synchroniser = 2
WAIT = 9
COARSE = 9
MEDIUM = 18
FINE = 18
SETTLE = 3

# Evenly over the reachable range less the margins, each moved halfway between two fine outputs
[sweep]
count = 16

# Either side of the top (medium 0) and bottom (medium 63) of every coarse window, fine at mid-scale
[edges]
offset_mv = 2

[outside]
beyond_mv = [20, 60]
targets = [0.05, 1.45]

# Every target over the contract's span, judged on done and on the error or the flag
[contract]
first = 0.05
last = 1.45
step = 0.025

# Targets before and after the reset as fractions of the reachable range less the margins
[[reset]]
state = "WAIT"
before = 0.30
after = 0.75

[[reset]]
state = "COARSE"
before = 0.75
after = 0.30

[[reset]]
state = "MEDIUM"
before = 0.45
after = 0.90

[[reset]]
state = "FINE"
before = 0.90
after = 0.10

[[reset]]
state = "SETTLE"
before = 0.10
after = 0.60

[[reset]]
state = "DONE"
before = 0.60
after = 0.20

# STORED CODE
# A searched load keeps the stored coarse code and searches medium and fine. Its targets are fractions of the
# stored window, from its lowest output (medium 63, fine 0) to its highest (medium 0, fine 63), within the
# reachable range less the margins, and it stores the medium and fine codes below beside its coarse code.
[load]
stored = [21, 42]
window_fraction = 0.5
beyond_coarse = [0, 3, 7]
beyond_mv = 20              # past either end of the stored window

# A direct load applies the stored code as it is, on a target at that code's output. The codes set every
# code_in bit both ways, and the last eight are every combination of the segments' ends.
direct = [
    [0, 21, 42], [1, 42, 21], [2, 1, 62], [3, 62, 1], [4, 35, 28], [5, 28, 35], [6, 12, 51], [7, 51, 12],
    [0, 0, 0], [0, 0, 63], [0, 63, 0], [0, 63, 63], [7, 0, 0], [7, 0, 63], [7, 63, 0], [7, 63, 63],
]

# The stored code changes while rst_n is low. A searched load gives its coarse codes before and after the reset
# and its targets as fractions of those windows, and a direct load its codes.
[[load.reset]]
state = "WAIT"
mode = "search"
coarse = [2, 5]
before = 0.30
after = 0.60

[[load.reset]]
state = "MEDIUM"
mode = "search"
coarse = [4, 4]
before = 0.20
after = 0.80

[[load.reset]]
state = "FINE"
mode = "search"
coarse = [6, 1]
before = 0.70
after = 0.40

[[load.reset]]
state = "DONE"
mode = "search"
coarse = [1, 6]
before = 0.50
after = 0.50

[[load.reset]]
state = "WAIT"
mode = "direct"
before = [5, 10, 20]
after = [2, 50, 60]

[[load.reset]]
state = "SETTLE"
mode = "direct"
before = [3, 33, 3]
after = [6, 6, 36]

[[load.reset]]
state = "DONE"
mode = "direct"
before = [7, 60, 9]
after = [0, 9, 60]

# TRACKING
# On the shortest interval. Starting targets are fractions of the reachable range less the margins, as above.
[recal]
select = 3
interval_periods = 64
track_periods = 6
settle_periods = 3
carry_steps = 10            # fine steps that a carry trades for one medium step, as the RTL's CARRY_STEPS
decision_margin_uv = 20     # a trial this close to the target may step either way
spare_intervals = 4         # beyond the trials that a walk needs

# The target ramps by move_mv over ramp_intervals and then holds
[recal.track]
starts = [0.40, 0.60]
move_mv = [5, -5]
ramp_intervals = 12
intervals = 18

# From the highest and the lowest fine code on which the search ends in one window, through a carry
# and steps_beyond fine steps past it
[recal.carry]
start = 0.50
steps_beyond = 5

# Past the top of the same window, and below the reachable range, where medium can go no further
[recal.end]
above_mv = 2
below_mv = 60
trials = 3

# The target steps after done, and no wake-up may follow
[recal.off]
start = 0.55
move_mv = 5
intervals = 3

# After a direct load of the code direct_steps fine steps below the one that the search finds, with the target
# held, and after a searched load one window above the search's, with the target ramping by search_move_mv
[recal.load]
direct_start = 0.65
direct_steps = 6
search_start = 0.25
search_move_mv = 5

[[recal.reset]]
state = "TRACK"
before = 0.35
after = 0.80

[[recal.reset]]
state = "TRACK_SETTLE"
before = 0.80
after = 0.25

# Targets halfway between fine outputs, each run with the model's matrix pole at every time constant.
# The hardest are those that a search around the settling model misses by most at the longest one.
[settling]
tau_us = [10, 20, 25, 30]
hardest = 4
fractions = [0.3, 0.7]
margin_uv = 20          # a code is expected only where every sampled trial clears the target by this much
